* ============================================================================
* clevra_core.sp  --  drawn core of the Clevra power amplifier
* ============================================================================

.include clevra_stage1.sp
.include clevra_stage2.sp
.include clevra_stage3.sp

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.subckt clevra_core RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD GND IREF1 IREF2 IREF3 PD

* input termination and match
Xrin   RFIN  GND   GND  rppd w=0.5u l=3.66u
Xcin   RFIN  GND        cap_cmim w=2.60u l=2.60u

* stages
X1     INL   C1    IREF1  PD  VCC  GND  clevra_stage1
X2     M1    C2    IREF2  PD  VCC  GND  clevra_stage2
X3     M2    C3    IREF3  PD  VCC  GND  clevra_stage3

* stage 1 shunt feedback
Xrf1   C1    f1    GND    rppd w=1u l=0.75u
Xcf1   f1    INL          cap_cmim w=25.77u l=25.77u
Xrf2   C2    M1    GND    rppd w=0.5u l=1.86u
Xrf3   C3    M2    GND    rppd w=0.5u l=0.82u

* collector damping
Xrd2   C2    d2    GND    rppd w=2u l=0.60u
Xcd2   d2    GND          cap_cmim w=36.46u l=36.46u

* output match and pin termination
Xcout  OUTL  GND          cap_cmim w=3.08u l=3.08u
Xcb3   OUTL  RFOUT        cap_cmim w=33.95u l=33.95u
Xrout  RFOUT GND   GND    rppd w=0.5u l=3.66u

* supply decoupling
Xdc1   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc2   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc3   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc4   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc5   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc6   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc7   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdc8   VCC   dmp          cap_cmim w=57.68u l=57.68u
Xdr    dmp   GND   GND    rsil w=10u l=1u
Xdh    VCC   GND          cap_cmim w=51.59u l=51.59u

* driver supply filter
Xrvd   VCC   VD    GND    rsil w=2u l=0.50u
Xvd1   VD    vdm          cap_cmim w=57.68u l=57.68u
Xvd2   VD    vdm          cap_cmim w=57.68u l=57.68u
Xvd3   VD    vdm          cap_cmim w=57.68u l=57.68u
Xvd4   VD    vdm          cap_cmim w=57.68u l=57.68u
Xvdr   vdm   GND   GND    rsil w=10u l=1u

* estimated wire loads
* Plain capacitors stand for the wiring until the core is extracted, because
* the sign-off netlist reader does not take the kit's cparasitic.
Cwrfin   RFIN  GND  10f
Cwinl    INL   GND  8f
Cwc1     C1    GND  10f
Cwm1     M1    GND  6f
Cwc2     C2    GND  15f
Cwm2     M2    GND  15f
Cwc3     C3    GND  30f
Cwoutl   OUTL  GND  10f
Cwrfout  RFOUT GND  10f
.ends clevra_core
