* ============================================================================
* clevra_pa.sp  --  Clevra amplifier with its coils and lines
* ============================================================================

.include clevra_coil.sp
.include clevra_line.sp
.include clevra_core.sp

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

.subckt clevra_pa RFIN RFOUT VCC GND IREF1 IREF2 IREF3 PD
Xcore  RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD1 VD2 VO GND E1 E2 E3 IREF1 IREF2 IREF3 PD clevra_core

* ----------------------------------------------------------------------------
* Series wiring of the core
* ----------------------------------------------------------------------------
* Extraction is capacitance only, so the wiring's series R and L sit here, at
* the core's ports. Each value is the drawn path that make layout prints
* (layout/clevra_core.py, typical sheet and via resistance, Grover's
* inductance), which also prints the whole list as carried here. Each return
* also carries the link that make layout prints from its E pins into the
* tile's TopMetal2 ground, the pins in parallel, along the route that it
* prints for each pin (layout/routes.py). E2's three pins and E3's two open
* into wide channels that hold a ground 10 um out (0.87 pH and 3.7 mohm,
* 1.12 pH and 3.9 mohm). E1's pin lies in the 9.7 um channel between INL and
* Lc1's winding, so its link runs 43.1 um out at that width to pass the
* winding by the minimum space (21.66 pH and 48.9 mohm). The link and E1's
* arm up to its pin run beside the winding, whose nearest sides carry Lc1's
* current toward the edge while E1's flows away from it, so their mutual
* inductance me1 is negative. It is the value that make layout prints from
* Neumann's integral over the drawn link and arm and the winding wound from
* C1 to VD1 where the route rules place it (layout/routes.py).
.param le1  = 28.1p   re1  = 0.110    $ stage 1 bar to its one pin right of INL 6.4 pH, with the link past Lc1
.param me1  = -12.2p                  $ E1's link and arm against Lc1's winding
.param le2  = 3.1p    re2  = 0.032    $ stage 2 bar to pin 2.2 pH, with the link
.param le3  = 12.4p   re3  = 0.027    $ stage 3 bars to the end and centre straps 11.3 pH, with the link
.param linl = 21.7p   rinl = 0.385    $ stage 1 base feed, 60 um, fed 10 um left of the centre
.param lc1  = 15.7p   rc1  = 0.588    $ stage 1 collector bus, fed past its end, 72 um
.param lm1  = 48.0p   rm1  = 0.316    $ stage 2 base feed, fed at its left end, 143 um
.param lc2  = 27.3p   rc2  = 0.365    $ stage 2 collector bus, fed past its end, 116 um
.param lm2  = 74.9p   rm2  = 0.379    $ stage 3 base feed, fed left of the centre strap, 177 um
.param lc3  = 13.5p   rc3  = 0.120    $ stage 3 collector buses and strap, 71 um
.param lvd1 = 4.6p    rvd1 = 0.088    $ VD pin of stage 1 to its bypass, 14 um
.param lvd2 = 4.6p    rvd2 = 0.088    $ VD pin of stage 2 to its bypass, 14 um
.param rvo  = 0.556                   $ VCC feed to the drop resistor 0.386, VO strap 0.170

* Least route between each coil's pins outside the core, TopMetal2 at its
* winding's width, as make layout prints it beside the coil. A line is its
* own conductor between its pins, so it carries no route of its own.
.param llc1   = 0.3p    rlc1   = 0.004   $ Xlc1, C1 to VD1, 2 um
.param llc2   = 0.3p    rlc2   = 0.004   $ Xlc2, C2 to VD2, 2 um
.param llc3   = 57.8p   rlc3   = 0.179   $ Xlc3, C3 to VO, 82 um
.param lls1   = 0.3p    rls1   = 0.004   $ Xls1, C1 to M1, 2 um
.param lls2   = 0.3p    rls2   = 0.004   $ Xls2, C2 to M2, 2 um

* emitter returns
* E1's return runs beside Lc1's winding, so its inductance le1 sits in Xlc1
* with their mutual inductance me1.
Re1     E1      e1w     {re1}
Re2     E2      e2w     {re2}
Le2     e2w     GND     {le2}
Re3     E3      e3w     {re3}
Le3     e3w     GND     {le3}

* base feeds
Rinl    INLX    inlw    {rinl}
Linlw   inlw    INL     {linl}
Rm1     M1X     m1w     {rm1}
Lm1w    m1w     M1      {lm1}
Rm2     M2X     m2w     {rm2}
Lm2w    m2w     M2      {lm2}

* output stage supply
* The VCC feed of the drop resistor and its strap to VO carry only the output
* stage's current, so both sit here in series with the choke.
Rvo     VO      vow     {rvo}

* collector buses
Rc1     C1      c1w     {rc1}
Lc1w    c1w     C1X     {lc1}
Rc2     C2      c2w     {rc2}
Lc2w    c2w     C2X     {lc2}
Rc3     C3      c3w     {rc3}
Lc3w    c3w     C3X     {lc3}

* driver supply pins
* Each VD pin's strap to its bypass carries only its own choke's current.
Rvd1    VD1     vd1w    {rvd1}
Lvd1w   vd1w    VD1X    {lvd1}
Rvd2    VD2     vd2w    {rvd2}
Lvd2w   vd2w    VD2X    {lvd2}

* routes outside the core
* Each coil is its winding and, in series at its first pin, the least route
* between its pins.
Rlc1    C1X     lc1r    {rlc1}
Llc1    lc1r    lc1x    {llc1}
Rlc2    C2X     lc2r    {rlc2}
Llc2    lc2r    lc2x    {llc2}
Rlc3    C3X     lc3r    {rlc3}
Llc3    lc3r    lc3x    {llc3}
Rls1    C1X     ls1r    {rls1}
Lls1    ls1r    ls1x    {lls1}
Rls2    C2X     ls2r    {rls2}
Lls2    ls2r    ls2x    {lls2}

* input line
Xtlin   RFIN    INLX    GND             clevra_line z0=56 deg=100 $ with Cin, matches the first stage

* chokes
* Each winding resistance is that of a TopMetal2 spiral that carries its
* current, from tables/coils.md. The output choke returns to VO, behind the
* core's drop resistor.
Xlc1    lc1x    VD1X    e1w     GND     clevra_coil_coupled l=160p rdc=0.511 lside={le1} m={me1} $ tunes the first collector at 27 GHz
Xlc2    lc2x    VD2X                    clevra_coil l=65p rdc=0.275 $ tunes the second collector at 27 GHz
Xlc3    lc3x    vow                     clevra_coil l=700p rdc=1.463 $ 2 turns of 5 um, 43 mA under drive

* interstage series coils
Xls1    ls1x    M1X                     clevra_coil l=40p rdc=0.194
Xls2    ls2x    M2X                     clevra_coil l=10p rdc=0.077 $ the base feed does the rest

* output line
Xtlout  C3X     OUTL    GND             clevra_line z0=21.5 deg=82 $ 50 to 11 ohm at the array
.ends clevra_pa
