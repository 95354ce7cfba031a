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
Xcore  RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD VO GND E1 E2 E3 IREF1 IREF2 IREF3 PD clevra_core

* ----------------------------------------------------------------------------
* Series wiring of the core
* ----------------------------------------------------------------------------
* Extraction is capacitance only, so the wiring's series R and L sit here, at
* the core's ports. Each value is the drawn path that make layout prints
* (layout/clevra_core.py, typical sheet and via resistance, Grover's
* inductance). Each return also carries its link from the E pin into the
* tile's TopMetal2 ground, which has no drawn length and is estimated apart as
* a TopMetal2 strap 10 um long and 14 um wide, 3 pH and 10 mohm.
.param le1  = 6.4p    re1  = 0.059    $ stage 1 bar to pin 3.4 pH, with the link
.param le2  = 5.2p    re2  = 0.039    $ stage 2 bar to pin 2.2 pH, with the link
.param le3  = 13.4p   re3  = 0.024    $ stage 3 bars and end straps 10.4 pH, with the link
.param linl = 20.3p   rinl = 0.374    $ stage 1 base feed, 60 um, centre fed
.param lm1  = 21.2p   rm1  = 0.173    $ stage 2 base feed, 80 um, centre fed
.param lc2  = 5.2p    rc2  = 0.290    $ stage 2 collector bus, 90 um
.param lm2  = 32.5p   rm2  = 0.238    $ stage 3 base feed, 110 um, centre fed
.param lc3  = 13.5p   rc3  = 0.120    $ stage 3 collector buses and strap, 71 um
.param rvo  = 0.556                   $ VCC feed to the drop resistor 0.386, VO strap 0.170

* emitter returns
Re1     E1      e1w     {re1}
Le1     e1w     GND     {le1}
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
Rc2     C2      c2w     {rc2}
Lc2w    c2w     C2X     {lc2}
Rc3     C3      c3w     {rc3}
Lc3w    c3w     C3X     {lc3}

* input line
Xtlin   RFIN    INLX    GND             clevra_line z0=56 deg=100 $ with Cin, matches the first stage

* chokes
* Each winding resistance is that of a TopMetal2 spiral that carries its
* current, from tables/coils.md. The output choke returns to VO, behind the
* core's drop resistor.
Xlc1    C1      VD                      clevra_coil l=230p rdc=0.651 $ tunes the first collector at 27 GHz
Xlc2    C2X     VD                      clevra_coil l=110p rdc=0.392 $ tunes the second collector at 27 GHz
Xlc3    C3X     vow                     clevra_coil l=700p rdc=1.463 $ 2 turns of 5 um, 43 mA under drive

* interstage series coils
Xls1    C1      M1X                     clevra_coil l=40p rdc=0.194
Xls2    C2X     M2X                     clevra_coil l=10p rdc=0.077 $ the 32 pH base feed does the rest

* output line
Xtlout  C3X     OUTL    GND             clevra_line z0=21.5 deg=82 $ 50 to 11 ohm at the array
.ends clevra_pa
