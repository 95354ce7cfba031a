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
Xcore  RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD GND E1 E2 E3 IREF1 IREF2 IREF3 PD clevra_core

* ----------------------------------------------------------------------------
* Series wiring of the core
* ----------------------------------------------------------------------------
* Extraction is capacitance only, so the wiring's series R and L sit here, at
* the core's ports. Each return includes its link from the E pin to the
* macro's ground, which has no drawn length and is estimated apart.
.param le1 = 8p     re1 = 0.10    $ stage 1 return, pre-layout estimate
.param le2 = 10p    re2 = 0.10    $ stage 2 return, pre-layout estimate
.param le3 = 12p    re3 = 0.10    $ stage 3 return, floor of design-review LR2
.param lc3 = 10p    rc3 = 0.05    $ stage 3 collector bus, pre-layout estimate
.param lm2 = 30p    rm2 = 0.10    $ stage 3 base feed, pre-layout estimate

* emitter returns
Re1     E1      e1w     {re1}
Le1     e1w     GND     {le1}
Re2     E2      e2w     {re2}
Le2     e2w     GND     {le2}
Re3     E3      e3w     {re3}
Le3     e3w     GND     {le3}

* stage 3 collector bus and base feed
Rc3     C3      c3w     {rc3}
Lc3w    c3w     C3X     {lc3}
Rm2     M2X     m2w     {rm2}
Lm2w    m2w     M2      {lm2}

* input line
Xtlin   RFIN    INL     GND             clevra_line z0=65.9 deg=119 $ with Cin, matches the first stage

* chokes
Xlc1    C1      VD                      clevra_coil l=250p rdc=0.250 $ tunes the first collector at 27 GHz
Xlc2    C2      VD                      clevra_coil l=160p rdc=0.160 $ tunes the second collector at 27 GHz
Xlc3    C3X     VCC                     clevra_coil l=447p rdc=4.500 $ narrow winding, see below
* The output choke's winding is drawn narrow, for 4.5 ohm, so that the drop of
* the DC current that rises under drive keeps the collector peak under 1.56 V at
* 1.32 V. Its Q is still 15 at 27 GHz, and 5 ohm is the most that allows.

* interstage series coils
Xls1    C1      M1                      clevra_coil l=40p rdc=0.040
Xls2    C2      M2X                     clevra_coil l=30p rdc=0.030

* output line
Xtlout  C3X     OUTL    GND             clevra_line z0=21.5 deg=80 $ 50 to 11 ohm, near-real at the array
.ends clevra_pa
