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
Xtlin  RFIN  INL   GND  clevra_line z0=65.9 deg=119.2

* chokes
Xlc1   C1    VD         clevra_coil l=336p rdc=0.336
Xlc2   C2    VD         clevra_coil l=238p rdc=0.238
Xlc3   C3    VCC        clevra_coil l=447p rdc=2.5

* interstage series coils
Xls1   C1    M1         clevra_coil l=40p rdc=0.040
Xls2   C2    M2         clevra_coil l=30p rdc=0.030

* output line
Xtlout C3    OUTL  GND  clevra_line z0=16.6 deg=89.2
.ends clevra_pa
