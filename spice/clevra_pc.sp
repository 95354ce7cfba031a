* ============================================================================
* clevra_pc.sp  --  power-combined Clevra amplifier with its coils and lines
* ============================================================================

.include clevra_coil.sp
.include clevra_line.sp
.include clevra_pc_core.sp

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

.subckt clevra_pc RFIN RFOUT VCC GND IREF1 IREF2 IREF3A IREF3B PD
Xcore  RFIN INL C1 M1 C2 M2A M2B C3A C3B OUTA OUTB RFOUT VCC VD VOA VOB GND
+ E1 E2 E3A E3B IREF1 IREF2 IREF3A IREF3B PD clevra_pc_core

* ----------------------------------------------------------------------------
* Series wiring of the core
* ----------------------------------------------------------------------------
* The core is not drawn yet, so each value is the floorplan's estimate from
* layout/pc_floorplan.py, which places clevra_pa's drawn blocks; the two
* output arrays keep clevra_pa's drawn figures. Each return carries its link
* into the tile's TopMetal2 ground, 3 pH and 10 mohm.
.param le1   = 4.7p    re1   = 0.034    $ stage 1 bar to pin 1.7 pH, with the link
.param le2   = 4.1p    re2   = 0.024    $ stage 2 bar to pin 1.1 pH, with the link
.param le3a  = 13.4p   re3a  = 0.024    $ array A bars and end straps, clevra_pa's le3
.param le3b  = 13.4p   re3b  = 0.024    $ array B
.param linl  = 24.1p   rinl  = 0.401    $ stage 1 base feed, 87 um, centre fed
.param lm1   = 28.5p   rm1   = 0.208    $ stage 2 base feed, 127 um, centre fed
.param lc2   = 10.7p   rc2   = 0.189    $ stage 2 collector bus, 183 um
.param lm2   = 1.1p    rm2   = 0.009    $ landing of Ls2 at the tee, 5 um
.param lm2a  = 44.2p   rm2a  = 0.284    $ array A, 25 um from the tee and clevra_pa's lm2
.param lm2b  = 44.2p   rm2b  = 0.284    $ array B
.param lc3a  = 13.5p   rc3a  = 0.120    $ array A collector buses and strap, clevra_pa's lc3
.param lc3b  = 13.5p   rc3b  = 0.120    $ array B
.param rvoa  = 0.556                    $ VCC feed of drop resistor A and its VO strap, clevra_pa's rvo
.param rvob  = 0.556                    $ VCC feed of drop resistor B and its VO strap

* emitter returns
Re1     E1      e1w     {re1}
Le1     e1w     GND     {le1}
Re2     E2      e2w     {re2}
Le2     e2w     GND     {le2}
Re3a    E3A     e3aw    {re3a}
Le3a    e3aw    GND     {le3a}
Re3b    E3B     e3bw    {re3b}
Le3b    e3bw    GND     {le3b}

* base feeds
Rinl    INLX    inlw    {rinl}
Linlw   inlw    INL     {linl}
Rm1     M1X     m1w     {rm1}
Lm1w    m1w     M1      {lm1}
Rm2     M2X     m2w     {rm2}
Lm2w    m2w     M2T     {lm2}
Rm2a    M2T     m2aw    {rm2a}
Lm2aw   m2aw    M2A     {lm2a}
Rm2b    M2T     m2bw    {rm2b}
Lm2bw   m2bw    M2B     {lm2b}

* output stage supplies
Rvoa    VOA     voaw    {rvoa}
Rvob    VOB     vobw    {rvob}

* collector buses
Rc2     C2      c2w     {rc2}
Lc2w    c2w     C2X     {lc2}
Rc3a    C3A     c3aw    {rc3a}
Lc3aw   c3aw    C3AX    {lc3a}
Rc3b    C3B     c3bw    {rc3b}
Lc3bw   c3bw    C3BX    {lc3b}

* input line
Xtlin   RFIN    INLX    GND             clevra_line z0=40 deg=100 $ with Cin, matches the doubled first stage

* chokes
* Each winding resistance is that of a TopMetal2 spiral that carries its
* current, from tables/coils.md. Each output choke returns to its own VO.
Xlc1    C1      VD                      clevra_coil l=115p rdc=0.404 $ tunes the doubled first collector at 27 GHz
Xlc2    C2X     VD                      clevra_coil l=55p rdc=0.246 $ tunes the doubled second collector at 27 GHz
Xlc3a   C3AX    voaw                    clevra_coil l=700p rdc=1.463 $ as clevra_pa's, 43 mA under drive
Xlc3b   C3BX    vobw                    clevra_coil l=700p rdc=1.463

* interstage series coils
Xls1    C1      M1X                     clevra_coil l=20p rdc=0.120
Xls2    C2X     M2X                     clevra_coil l=10p rdc=0.077

* branch lines
* clevra_pa's output line scaled for twice the far-end impedance, 21.5 ohm
* times the root of 2, so that each array sees 10.9 ohm against clevra_pa's
* 11.0 ohm and keeps its collector peak.
Xtla    C3AX    OUTA    GND             clevra_line z0=30.4 deg=82 $ array A to the join
Xtlb    C3BX    OUTB    GND             clevra_line z0=30.4 deg=82 $ array B to the join
.ends clevra_pc
