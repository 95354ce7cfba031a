* ============================================================================
* clevra_core.sp  --  drawn core of the Clevra power amplifier
* ============================================================================

.include clevra_stage1.sp
.include clevra_stage2.sp
.include clevra_stage3.sp

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* VD1 and VD2 are the filtered supplies of the two driver chokes, and VO the
* supply end of the output choke.
.subckt clevra_core RFIN INL C1 M1 C2 M2 C3 OUTL RFOUT VCC VD1 VD2 VO GND E1 E2 E3 IREF1 IREF2 IREF3 PD

* input termination and match
Xrin    RFIN    GND     GND             rppd w=0.5u l=3.62u    $ 2 kohm, sets RFIN and damps it below 1 GHz
Xcin    RFIN    GND                     cap_cmim w=2.60u l=2.60u $ 11 fF shunt trim

* stages
X1     INL   C1    IREF1  PD  VCC  E1  GND  clevra_stage1
X2     M1    C2    IREF2  PD  VCC  E2  GND  clevra_stage2
X3     M2    C3    IREF3  PD  VCC  E3  GND  clevra_stage3

* shunt feedback
Xrf1    C1      f1      GND             rppd w=1u l=0.75u      $ 264 ohm, flattens the first stage
Xcf1    f1      INL                     cap_cmim w=25.77u l=25.77u $ 1 pF DC block
Xrf2    C2      M1      GND             rppd w=0.5u l=1.86u    $ 1098 ohm
Xrf3    C3      M2      GND             rppd w=1u l=1.895u     $ 557 ohm, under 0.3 dB of output power

* collector damping
Xrd2    C2      d2      GND             rppd w=2u l=0.60u      $ 113 ohm, keeps C2 near 50 ohm, resistive
Xcd2    d2      GND                     cap_cmim w=36.46u l=36.46u $ 2 pF

* output match and pin termination
Xcout   OUTL    GND                     cap_cmim w=3.08u l=3.08u $ 15 fF trim, the line does the rest
Xcb3    OUTL    RFOUT                   cap_cmim w=33.95u l=33.95u $ 1.73 pF DC block
Xrout   RFOUT   GND     GND             rppd w=0.5u l=3.62u    $ 2 kohm, sets RFOUT and damps it below 1 GHz

* supply decoupling
* The damping resistor keeps the resonance with the 0.5 nH grid feed near a Q of 2.
Xdc1    VCC     dmp                     cap_cmim w=57.68u l=57.68u $ 5 pF
Xdc2    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc3    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc4    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc5    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc6    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc7    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdc8    VCC     dmp                     cap_cmim w=57.68u l=57.68u
Xdr     dmp     GND     GND             rsil w=10u l=1u        $ 1.6 ohm
Xdh     VCC     GND                     cap_cmim w=51.59u l=51.59u $ 4 pF undamped, for 27 GHz

* output choke supply
* The output stage's DC current rises under drive, most at the fast corners,
* so its drop here lowers the collector's peak there more than at slow_hot.
* rppd holds its value over temperature, where a longer choke winding would
* lose a fifth of its drop at -20 C. It is wide for its contacts at 43 mA.
* Its length is kept on the 5 nm grid, because the PCell draws it as given.
Xrdrop  VCC     VO      GND             rppd w=63u l=1.195u    $ 6.0 ohm, 0.16 V at 27 mA
Xcvo    VO      GND                     cap_cmim w=51.59u l=51.59u $ 4 pF, RF ground of the choke

* driver supply filters
* The driver chokes return here rather than to VCC, because the output stage's
* current on VCC closed a loop through the drivers near 2 to 3 GHz.
* The drops are 86 mV, half of the shared filter's, because with the base
* feeds that the pins beside the coils need the second collector swings
* about 0.15 V less, and the slow corners gain 0.24 dB of OP1dB from the
* headroom. rppd keeps its value from -20 to 85 C, where the rsil that it
* replaced fell to 4.6 ohm at fast_cold. Behind the larger drop the chokes
* lost 0.3 dB of OP1dB at slow_hot with every capacitor damped, so half of
* each node's capacitance is undamped.
* Each driver has its own filter beside its VD pin, so that no strap inside
* the core joins the two supplies.
Xrvd1   VCC     VD1     GND             rppd w=10u l=0.5u      $ 19.2 ohm, 86 mV at 4.5 mA, wide for its contacts
Xvd1    VD1     GND                     cap_cmim w=34.20u l=97.30u $ 5 pF undamped, for 27 GHz, under stage 1's VD pin
Xvd3    VD1     vdm1                    cap_cmim w=22.30u l=149.10u $ 5 pF, narrow to fit beside Xvd1
Xvdr1   vdm1    GND     GND             rsil w=5u l=1u         $ 3.2 ohm, damps 5 pF as 1.6 ohm damped 10 pF
Xrvd2   VCC     VD2     GND             rppd w=23u l=0.6u      $ 9.5 ohm, 86 mV at 9.0 mA, wide for its contacts
Xvd2    VD2     GND                     cap_cmim w=34.20u l=97.30u $ 5 pF undamped, under stage 2's VD pin
Xvd4    VD2     vdm2                    cap_cmim w=57.68u l=57.68u $ 5 pF
Xvdr2   vdm2    GND     GND             rsil w=5u l=1u         $ 3.2 ohm

.ends clevra_core
