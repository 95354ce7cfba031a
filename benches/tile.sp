* ============================================================================
* tile.sp  --  tile around the macro: regulator, grid, PD driver, macro
* ============================================================================
* The deck that includes this file drives vsup (the regulator's set-point,
* the supply at the VCC pin), pdin (logic level of PD) and each IREF pin's
* source node mir1 to mir3 (and mir4 for clevra_pc), and terminates rfin and
* rfout itself.

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
* The configuration chooses the macro with the corner parameter combined:
* clevra_pa (0, the default, whose netlist the deck includes) or the
* power-combined clevra_pc (1). The control blocks read it as a vector of
* the same name, for the nodes that they save.
.param combined = 0
.csparam combined = {combined}

* ----------------------------------------------------------------------------
* Regulator, supply grid and bumps
* ----------------------------------------------------------------------------
* The tile's regulator senses the VCC pin and is far slower than any run.
* Lhold is its DC path: it holds the pin at vsup at every operating point and
* carries a fixed current through a transient, so that every change within a
* run flows through the grid's 0.5 nH and 0.2 ohm. A run that starts from
* power-down opens Rhold and sets Iheld to the enabled point's current
* (benches/fixture_hold.sp), so that the regulator keeps its enabled setting.
Lgrid   vsup   vgrid  0.5n
Rgrid   vgrid  vcc    0.2
Lhold   vsup   vhold  1
Rhold   vhold  vcc    1m
Iheld   vsup   vcc    0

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
* clevra_pc is placed by benches/tile_pc.sp.
.if (combined == 0)
Xdut  rfin  rfout  vccpin  0  iref1  iref2  iref3  pd  clevra_pa
.endif
