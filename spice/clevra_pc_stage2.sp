* ============================================================================
* clevra_pc_stage2.sp  --  second driver of clevra_pc, 24 units with mirror bias
* ============================================================================

* The units and references are those of clevra_stage2, so that both macros
* draw one cell. The switches follow tables/switch_mos.md at 10 um fingers.

.include clevra_stage2.sp

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt clevra_pc_stage2 IN OUT IREF PD VCC VEE GND

* array, references at its centre
* 24 units against 4 references, a mirror ratio of 6, so 3.0 mA gives 18 mA.
* One block drives both output arrays, so that they see one driver.
Xu01  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu02  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu03  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu04  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu05  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu06  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu07  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu08  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu09  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu10  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu11  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu12  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xr1   IREF  VB  VEE  GND  clevra_stage2_ref
Xr2   IREF  VB  VEE  GND  clevra_stage2_ref
Xr3   IREF  VB  VEE  GND  clevra_stage2_ref
Xr4   IREF  VB  VEE  GND  clevra_stage2_ref
Xu13  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu14  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu15  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu16  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu17  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu18  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu19  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu20  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu21  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu22  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu23  IN  OUT  VB  VEE  GND  clevra_stage2_unit
Xu24  IN  OUT  VB  VEE  GND  clevra_stage2_unit

* bias node bypass
* Twice clevra_stage2's 10 pF at twice its current, so that it charges in the
* same 6 ns; four halves, because cap_cmim stops at 8 pF.
Xcvb1   VB      GND                     cap_cmim w=57.70u l=57.70u $ 5 pF, 20 pF charged in 6.0 ns from IREF
Xcvb2   VB      GND                     cap_cmim w=57.70u l=57.70u
Xcvb3   VB      GND                     cap_cmim w=57.70u l=57.70u
Xcvb4   VB      GND                     cap_cmim w=57.70u l=57.70u

* power-down switches and loop resistor
* The series switch closes the references' diode connection through Xrl, and
* both carry only base current. Their sum is held near the IREF pin's own
* low-frequency impedance, half of clevra_stage2's at twice the current
* (Mirror loops that peak with a small source). The switch's resistance rises hot
* while the PTAT references' 1/gm does not, so most of the sum is the nearly
* flat rppd, and the wide switch is at L = 0.3 um, which leaks 0.40 nA/um at
* mos_ff and 85 C against 3.25 at 0.13 um (Mirror damping of clevra_pc).
* The switch's NWell is tied to its source at SW, as in clevra_stage1,
* because with the well at VCC its threshold rose at fast_hot, where the
* pin sits lowest under VCC, and the seeds' spread of the pin impedance
* then left no room at either end of the corners (Well tie of clevra_pc's
* driver switches).
Xsw   VB  PD  SW    SW   sg13_lv_pmos w=1010u l=0.3u ng=101
+ as=1.934e-10 ad=1.934e-10 ps=1058.68u pd=1058.68u            $ 10 um fingers
Xrl   SW  IREF  GND              rppd w=15.1u l=0.5u           $ 13.2 ohm at typical, loop centred over the seeds
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u                    $ empties the 20 pF as fast as clevra_pa's
.ends clevra_pc_stage2
