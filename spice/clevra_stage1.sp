* ============================================================================
* clevra_stage1.sp  --  first driver, 6 units with mirror bias
* ============================================================================

* Unit sizes follow tables/npn13g2_unit.md and the switches tables/switch_mos.md.
* Every unit is its own instance, so that each draws its own mismatch.

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------

.subckt clevra_stage1_unit IN OUT VB VEE GND
Xq      OUT     base    VEE     GND     npn13G2 Nx=1           $ 0.75 mA: fT 282 GHz, Vbe 0.91 V at slow_cold
Xbal    base    VB      GND             rppd w=0.5u l=3.62u    $ 2.0 kohm, equal in the reference units
Xcc     IN      base                    cap_cmim w=2.96u l=2.96u $ 14 fF, 1/6 of the series coupling
.ends clevra_stage1_unit

* ----------------------------------------------------------------------------
* Reference unit
* ----------------------------------------------------------------------------

.subckt clevra_stage1_ref C VB VEE GND
Xq      C       base    VEE     GND     npn13G2 Nx=1           $ diode through the series switch
Xbal    base    VB      GND             rppd w=0.5u l=3.62u    $ same ballast as the array
.ends clevra_stage1_ref

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt clevra_stage1 IN OUT IREF PD VCC VEE GND

* array, references at its centre
* 6 units against 2 references, a mirror ratio of 3, so 1.5 mA gives 4.5 mA.
* The second reference halves the spread of the mirror ratio over mismatch.
Xu01  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu02  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu03  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xr1   IREF  VB  VEE  GND  clevra_stage1_ref
Xr2   IREF  VB  VEE  GND  clevra_stage1_ref
Xu04  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu05  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu06  IN  OUT  VB  VEE  GND  clevra_stage1_unit

* bias node bypass
* The 22 pF is three parts, because cap_cmim stops at 8 pF. It charges more
* slowly than the later stages' bypasses, so that this stage wakes last and
* each driver is loaded by an awake stage when its drive grows.
Xcvb1   VB      GND                     cap_cmim w=57.68u l=86.00u $ 7.4 pF, 22 pF charged in 13 ns from IREF
Xcvb2   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb3   VB      GND                     cap_cmim w=57.68u l=86.00u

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
* the corners (doc/notes/mirror-seed-spread.md).
Xsw   VB  PD  SW    SW   sg13_lv_pmos w=130u l=0.13u ng=13
+ as=2.62e-11 ad=2.62e-11 ps=145.2u pd=145.2u                  $ 10 um fingers
Xrl   SW  IREF  GND              rppd w=12u l=0.5u             $ 16.7 ohm at typical, loop centred over the seeds
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u                      $ empties VB and the bases
.ends clevra_stage1
