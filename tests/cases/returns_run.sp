# A signoff sim deck of the sparam bench at slow_hot, cut to its header and both macros' return links
* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.option seed=1 method=trap reltol=1e-4 klu itl1=3000 itl2=100 noopiter
.temp 85
.param vdd=1.08
.include cells.spice
.subckt clevra_pa RFIN RFOUT VCC GND IREF1 IREF2 IREF3 PD
Xcore  RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD1 VD2 VO GND E1 E2 E3 IREF1 IREF2 IREF3 PD clevra_core
.param le1  = 6.4p    re1  = 0.059
.param le2  = 4.7p    re2  = 0.037
.param le3  = 13.4p   re3  = 0.024
.param linl = 20.3p   rinl = 0.374
Re3     E3      e3w     {re3}
Le3     e3w     GND     {le3}
.ends clevra_pa
.subckt clevra_pc RFIN RFOUT VCC GND IREF1 IREF2 IREF3A IREF3B PD
.param le1   = 4.7p    re1   = 0.034
.param le2   = 4.1p    re2   = 0.024
.param le3a  = 13.4p   re3a  = 0.024
.ends clevra_pc
.end
