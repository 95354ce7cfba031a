Clevra power-up with no input
* ============================================================================
* startup.sp  --  supply ramp from zero, output must stay quiet
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Everything starts at zero (uic), so this is the one bench that begins
* unpowered; the supply ramps in 5 ns with PD held low. The steps may grow
* to 10 ps where nothing moves. Trapezoidal integration keeps a growing mode
* growing at any step, where gear could damp it, so an oscillation still
* shows.
* The enabled operating point before the run is solved with Vop at 1.
Vramp  ramp   0  pwl(0 0 5n 1)
Vop    opsup  0  1
Bsup   vsup   0  V = {vdd}*max(v(ramp), v(opsup))
Vpdin  pdin   0  0
Rgen   rfin   0  50
Rload  rfout  0  50

* The references keep the trims of the enabled operating point, and the
* regulator's setting is not held (benches/fixture_hold.sp), because a setting
* held from the enabled point would drive its full current into the grid
* from the first instant.
.control
.include fixture_trim.sp
op
.include fixture_figures.sp
alter vop dc = 0
save v(rfout) v(vccpin) v(xdut.c3)
tran 1p 50n 0 10p uic
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
meas tran vcc_end_v  avg v(vccpin) from=45n to=50n
meas tran out_pp     pp  v(rfout)  from=40n to=50n
let osc_vpp_mv = 1000*out_pp
print osc_vpp_mv
.endc
.end
