* ============================================================================
* clevra_pc_stage1.sp  --  first driver of clevra_pc, 12 units with mirror bias
* ============================================================================

* The units and references are those of clevra_stage1, so that both macros
* draw one cell. The switches follow tables/switch_mos.md at 10 um fingers.

.include clevra_stage1.sp

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt clevra_pc_stage1 IN OUT IREF PD VCC VEE GND

* array, references at its centre
* 12 units against 4 references, a mirror ratio of 3, so 3.0 mA gives 9 mA:
* twice clevra_stage1, so that its share of slow_hot's compression stays
* that of clevra_pa's first stage while it drives twice the load.
Xu01  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu02  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu03  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu04  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu05  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu06  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xr1   IREF  VB  VEE  GND  clevra_stage1_ref
Xr2   IREF  VB  VEE  GND  clevra_stage1_ref
Xr3   IREF  VB  VEE  GND  clevra_stage1_ref
Xr4   IREF  VB  VEE  GND  clevra_stage1_ref
Xu07  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu08  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu09  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu10  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu11  IN  OUT  VB  VEE  GND  clevra_stage1_unit
Xu12  IN  OUT  VB  VEE  GND  clevra_stage1_unit

* bias node bypass
* Stage 1 wakes last, so its bypass charges more slowly than each output
* array's 30 pF from 3 mA (9 ns): 44 pF in six parts, because cap_cmim stops
* at 8 pF.
Xcvb1   VB      GND                     cap_cmim w=57.68u l=86.00u $ 7.4 pF, 44 pF charged in 13 ns from IREF
Xcvb2   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb3   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb4   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb5   VB      GND                     cap_cmim w=57.68u l=86.00u
Xcvb6   VB      GND                     cap_cmim w=57.68u l=86.00u

* power-down switches and loop resistor
* The series switch closes the references' diode connection through Xrl, and
* both carry only base current. Their sum is held near the IREF pin's own
* low-frequency impedance, half of clevra_stage1's at twice the current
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
Xrl   SW  IREF  GND              rppd w=14.6u l=0.5u           $ 13.7 ohm at typical, loop centred over the seeds
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u                    $ empties the 44 pF as fast as clevra_pa's
.ends clevra_pc_stage1
