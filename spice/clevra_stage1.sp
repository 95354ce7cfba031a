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
Xcvb    VB      GND                     cap_cmim w=18.20u l=18.20u $ 0.5 pF, charged in 0.3 ns from IREF

* power-down switches
* The series switch closes the references' diode connection, so it carries
* only the stage's base current and drops under 2 mV. Its width is set by the
* mirror loop that it closes, which peaks at the IREF pin when it is narrower.
Xsw   VB  PD  IREF  VCC  sg13_lv_pmos w=80u l=0.13u ng=8
+ as=1.82e-11 ad=1.52e-11 ps=103.6u pd=83.04u                  $ 48 ohm at ss -20 C, 10 um rows
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u                      $ empties VB and the bases
.ends clevra_stage1
