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
Xcore  RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD GND IREF1 IREF2 IREF3 PD clevra_core

* input line
Xtlin   RFIN    INL     GND             clevra_line z0=65.9 deg=119 $ with Cin, matches the first stage

* chokes
Xlc1    C1      VD                      clevra_coil l=336p rdc=0.336 $ tunes the first collector
Xlc2    C2      VD                      clevra_coil l=238p rdc=0.238 $ tunes the second collector
Xlc3    C3      VCC                     clevra_coil l=447p rdc=3.000 $ narrow winding, see below
* The output choke's winding is drawn narrow, for 3 ohm, so that its 81 mV drop
* keeps the collector peak under 1.6 V at 1.32 V. Its Q is still 15 at 27 GHz.

* interstage series coils
Xls1    C1      M1                      clevra_coil l=40p rdc=0.040
Xls2    C2      M2                      clevra_coil l=30p rdc=0.030

* output line
Xtlout  C3      OUTL    GND             clevra_line z0=16.6 deg=89 $ near a quarter wave, 50 to 7 ohm
.ends clevra_pa
