* ============================================================================
* fixture.sp  --  tile around the macro: supply, references, PD driver
* ============================================================================
* The deck that includes this file drives vsup (supply behind the grid) and
* pdin (logic level of PD), and terminates rfin and rfout itself.

* ----------------------------------------------------------------------------
* Supply grid and bumps
* ----------------------------------------------------------------------------
Lgrid   vsup   vgrid  0.5n
Rgrid   vgrid  vcc    0.2

* macro pin current monitor, so that the tile's own mirrors and driver are not counted
Vicc    vcc    vccpin 0

* ----------------------------------------------------------------------------
* Reference currents
* ----------------------------------------------------------------------------
* The tile's reference follows its own supply while that ramps, so each
* master current is scaled by VCC over its nominal value up to the nominal.
.param iref1 = 1.5m
.param iref2 = 1.5m
.param iref3 = 3.0m
Bmaster1  gate1  0  I = {iref1}*min(1, max(0, v(vcc)/{vdd}))
Bmaster2  gate2  0  I = {iref2}*min(1, max(0, v(vcc)/{vdd}))
Bmaster3  gate3  0  I = {iref3}*min(1, max(0, v(vcc)/{vdd}))

* 1:1 PMOS mirrors, long for output resistance and wide for 0.15 V of
* compliance at slow_cold
Xpd1  gate1  gate1  vcc  vcc  sg13_lv_pmos w=2000u l=1u ng=200 as=3.83e-10 ad=3.8e-10 ps=2097u pd=2076u
Xpo1  mir1   gate1  vcc  vcc  sg13_lv_pmos w=2000u l=1u ng=200 as=3.83e-10 ad=3.8e-10 ps=2097u pd=2076u
Xpd2  gate2  gate2  vcc  vcc  sg13_lv_pmos w=2000u l=1u ng=200 as=3.83e-10 ad=3.8e-10 ps=2097u pd=2076u
Xpo2  mir2   gate2  vcc  vcc  sg13_lv_pmos w=2000u l=1u ng=200 as=3.83e-10 ad=3.8e-10 ps=2097u pd=2076u
Xpd3  gate3  gate3  vcc  vcc  sg13_lv_pmos w=4000u l=1u ng=400 as=7.63e-10 ad=7.6e-10 ps=4173u pd=4152u
Xpo3  mir3   gate3  vcc  vcc  sg13_lv_pmos w=4000u l=1u ng=400 as=7.63e-10 ad=7.6e-10 ps=4173u pd=4152u

* pin current monitors
Viref1  mir1  iref1  0
Viref2  mir2  iref2  0
Viref3  mir3  iref3  0

* ----------------------------------------------------------------------------
* PD driver
* ----------------------------------------------------------------------------
Xpdbuf  pddrv  pdin  vcc  0  sg13g2_buf_8
Vipd    pddrv  pd    0                      $ PD pin current, for its capacitance

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xdut  rfin  rfout  vccpin  0  iref1  iref2  iref3  pd  clevra_pa
