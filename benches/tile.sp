* ============================================================================
* tile.sp  --  tile around the macro: supply grid, PD driver, macro
* ============================================================================
* The deck that includes this file drives vsup (supply behind the grid),
* pdin (logic level of PD) and each IREF pin's source node mir1 to mir3, and
* terminates rfin and rfout itself.

* ----------------------------------------------------------------------------
* Supply grid and bumps
* ----------------------------------------------------------------------------
Lgrid   vsup   vgrid  0.5n
Rgrid   vgrid  vcc    0.2

* macro pin current monitor, so that the tile's own mirrors and driver are not counted
Vicc    vcc    vccpin 0

* ----------------------------------------------------------------------------
* Reference pins
* ----------------------------------------------------------------------------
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
