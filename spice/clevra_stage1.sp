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

* power-down switches
* The series switch closes the references' diode connection, so it carries
* only the stage's base current and drops under 2 mV. It sits in the mirror's
* loop, and its resistance is held near the IREF pin's own low-frequency
* impedance, where its zero with the bypass cancels the bypass's pole and the
* pin stays flat for any source capacitance (doc/notes/mirror-source-range.md).
Xsw   VB  PD  IREF  VCC  sg13_lv_pmos w=90u l=0.13u ng=9
+ as=1.86e-11 ad=1.86e-11 ps=103.72u pd=103.72u                $ 43 ohm at ss -20 C, 10 um rows
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u                      $ empties VB and the bases
.ends clevra_stage1
