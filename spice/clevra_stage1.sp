* ============================================================================
* clevra_stage1.sp  --  first driver, 4 units with mirror bias
* ============================================================================


* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------

.subckt clevra_stage1_unit IN OUT VB GND
Xq    OUT   base  GND  GND  npn13G2 Nx=1
Xbal  base  VB    GND       rppd w=0.5u l=3.62u
Xcc   IN    base            cap_cmim w=2.96u l=2.96u
.ends clevra_stage1_unit

* ----------------------------------------------------------------------------
* Reference unit
* ----------------------------------------------------------------------------

.subckt clevra_stage1_ref VB GND
Xq    VB    base  GND  GND  npn13G2 Nx=1
Xbal  base  VB    GND       rppd w=0.5u l=3.62u
.ends clevra_stage1_ref

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt clevra_stage1 IN OUT IREF PD VCC GND

* array, references at its centre
Xu01  IN  OUT  VB  GND  clevra_stage1_unit
Xu02  IN  OUT  VB  GND  clevra_stage1_unit
Xr1   VB  GND  clevra_stage1_ref
Xu03  IN  OUT  VB  GND  clevra_stage1_unit
Xu04  IN  OUT  VB  GND  clevra_stage1_unit

* bias node bypass
Xcvb  VB  GND  cap_cmim w=18.20u l=18.20u

* power-down switches
Xsw   VB  PD  IREF  VCC  sg13_lv_pmos w=270u l=0.3u ng=54 as=5.28e-11 ad=5.13e-11 ps=301.1u pd=290.5u
Xsh   VB  PD  GND   GND  sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
.ends clevra_stage1
