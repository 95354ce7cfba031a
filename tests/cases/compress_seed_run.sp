# Opening of a signoff sim deck of the compress bench at fast_cold on seed 2, cut after the first subcircuit
* run at ff, 1.32 V, -20 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=2 method=trap reltol=1e-4 klu itl1=3000 itl2=3000 noopiter
.temp -20
.param vdd=1.32
.include cells.spice
.subckt clevra_coil A B l=100p rdc=0.1 tc1=3.8e-3
.param f0    = 27e9
.param q     = 15
.param xl    = {6.283185307*f0*l}
.param rpar  = {xl/(1/q - rdc/xl)}
Lw  A  n1  {l}
Rw  n1 B   {rdc} tc1={tc1}
Rp  A  B   {rpar}
.ends clevra_coil
Rload  rfout  0      50
.end
