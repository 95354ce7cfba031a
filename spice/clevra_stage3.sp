* ============================================================================
* clevra_stage3.sp  --  output stage, 36 units with mirror bias
* ============================================================================

* Unit sizes follow tables/npn13g2_unit.md and the switches tables/switch_mos.md.
* Every unit is its own instance, so that each draws its own mismatch.

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------

.subckt clevra_stage3_unit IN OUT VB VEE GND
Xq      OUT     base    VEE     GND     npn13G2 Nx=1           $ 0.75 mA: fT 282 GHz, Vbe 0.91 V at slow_cold
Xbal    base    VB      GND             rppd w=0.5u l=3.62u    $ 2.0 kohm, equal in the reference units
Xcc     IN      base                    cap_cmim w=1.77u l=1.77u $ 5 fF, 1/36 of the series coupling
.ends clevra_stage3_unit

* ----------------------------------------------------------------------------
* Reference unit
* ----------------------------------------------------------------------------

.subckt clevra_stage3_ref C VB VEE GND
Xq      C       base    VEE     GND     npn13G2 Nx=1           $ diode through the series switch
Xbal    base    VB      GND             rppd w=0.5u l=3.62u    $ same ballast as the array
.ends clevra_stage3_ref

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt clevra_stage3 IN OUT IREF PD VCC VEE GND

* array, references at its centre
* 36 units against 4 references, a mirror ratio of 9, so 3 mA gives 27 mA
Xu01  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu02  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu03  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu04  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu05  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu06  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu07  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu08  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu09  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu10  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu11  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu12  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu13  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu14  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu15  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu16  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu17  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu18  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xr1   IREF  VB  VEE  GND  clevra_stage3_ref
Xr2   IREF  VB  VEE  GND  clevra_stage3_ref
Xr3   IREF  VB  VEE  GND  clevra_stage3_ref
Xr4   IREF  VB  VEE  GND  clevra_stage3_ref
Xu19  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu20  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu21  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu22  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu23  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu24  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu25  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu26  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu27  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu28  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu29  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu30  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu31  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu32  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu33  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu34  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu35  IN  OUT  VB  VEE  GND  clevra_stage3_unit
Xu36  IN  OUT  VB  VEE  GND  clevra_stage3_unit

* bias node bypass
* The 30 pF is four parts, because cap_cmim stops at 8 pF.
Xcvb1   VB      GND                     cap_cmim w=57.68u l=86.00u $ 7.4 pF, 30 pF charged in 9 ns from IREF
Xcvb2   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb3   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb4   VB      GND                     cap_cmim w=57.68u l=86.00u

* power-down switches and loop resistor
* The series switch closes the references' diode connection through Xrl, so
* both carry only the stage's base current and drop under 2 mV. Their sum is
* held near the IREF pin's own low-frequency impedance, where its zero with
* the bypass cancels the bypass's pole (doc/notes/mirror-source-range.md).
* The PTAT references hold that impedance constant over temperature while
* the switch's resistance rises, so part of the sum is an rppd, which is
* nearly flat (doc/notes/mirror-reference-law.md). The switch's NWell is tied
* to its source at SW, because with the well at VCC the pin's fall in
* voltage at fast_hot raised the switch's threshold and the loop there, and
* the seeds' spread of the pin impedance then left no room at either end of
* the corners (doc/notes/mirror-seed-spread.md). The switch is at
* L = 0.2 um, where its weak-inversion leakage for a given on-resistance is
* 2.5 times lower than at 0.13 um, to hold IREF's rating above VCC in
* power-down.
Xsw   VB  PD  SW    SW   sg13_lv_pmos w=756u l=0.2u ng=63
+ as=1.4904e-10 ad=1.4904e-10 ps=816.84u pd=816.84u          $ three sections of 21 fingers of 12 um
Xrl   SW  IREF  GND              rppd w=13u l=0.5u             $ 15.4 ohm at typical, loop centred over the seeds
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u                      $ empties VB and the bases
.ends clevra_stage3
