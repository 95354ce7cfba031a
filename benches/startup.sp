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

* ----------------------------------------------------------------------------
* Odd-mode start of clevra_pc
* ----------------------------------------------------------------------------
* RFOUT and the shared base feed are virtual grounds in the odd mode of the
* two output arrays, so only the difference of their collectors shows it. A
* second run sets C3A and C3B 10 mV either side of their enabled bias with
* .ic and no uic, so that ngspice holds the two nodes through the transient's
* operating point and releases them at t = 0 with every device biased. A uic
* start would ring the arrays with their supplies and mirrors at zero, where
* the HBTs are off, so the ring would not be that of the working arrays. The
* control block sets these parameters and re-reads the deck before the run,
* so the power-up run has no .ic at all.
.param oddstart = 0
.param odda     = 0
.param oddb     = 0
.if (oddstart == 1)
.ic v(xdut.c3a)={odda} v(xdut.c3b)={oddb}
.endif

* The references keep the trims of the enabled operating point, and the
* regulator's setting is not held (benches/fixture_hold.sp), because a setting
* held from the enabled point would drive its full current into the grid
* from the first instant.
.control
.include fixture_trim.sp
op
.include fixture_figures.sp
if combined = 1
  let odd_held_a = v(xdut.c3a) + 10m
  let odd_held_b = v(xdut.c3b) - 10m
  set odd_start_a = "$&odd_held_a"
  set odd_start_b = "$&odd_held_b"
end

* power-up
alter vop dc = 0
if combined = 1
  save v(rfout) v(vccpin) v(xdut.c3a) v(xdut.c3b)
else
  save v(rfout) v(vccpin) v(xdut.c3)
end
tran 1p 50n 0 10p uic
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
meas tran vcc_end_v  avg v(vccpin) from=45n to=50n
meas tran out_pp     pp  v(rfout)  from=40n to=50n
let osc_vpp_mv = 1000*out_pp
print osc_vpp_mv

* odd mode of clevra_pc, after power-up and from the held start
* The reset drops every alter, so the references are trimmed again, and Vop
* is back at 1.
if combined = 1
  let odd_power_up = v(xdut.c3a) - v(xdut.c3b)
  meas tran odd_pp pp odd_power_up from=40n to=50n
  let odd_vpp_mv = 1000*odd_pp
  print odd_vpp_mv

  alterparam oddstart = 1
  alterparam odda = $odd_start_a
  alterparam oddb = $odd_start_b
  reset
.include fixture_trim.sp
  save v(xdut.c3a) v(xdut.c3b)
  tran 1p 2n 0 1p
  let odd_difference = v(xdut.c3a) - v(xdut.c3b)
  set wr_singlescale
  set wr_vecnames
  wrdata odd.dat odd_difference
end
.endc
.end
