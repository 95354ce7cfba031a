Clevra quiescent and power-down supply
* ============================================================================
* supply.sp  --  quiescent power, then power-down current
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts enabled, because HBT self-heating stalls at zero current.
* PD is asserted at 5 ns and the power-down current is averaged 50 ns later,
* after the supply has rung down; PD is released at 62 ns.
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 5n 0 5.1n {vdd} 62n {vdd} 62.1n 0)
Rgen   rfin   0  50
Rload  rfout  0  50

.control
save v(vccpin) v(pd) i(vicc) i(viref1) i(viref2) i(viref3)
tran 1p 64n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let isup = i(vicc) + i(viref1) + i(viref2) + i(viref3)
let psup = v(vccpin)*isup
meas tran p_q    avg psup  from=1n  to=4n
meas tran i_pd   avg isup  from=55n to=60n
meas tran pd_high_v avg v(pd) from=55n to=60n
let p_q_mw = 1000*p_q
let i_pd_ua = 1e6*i_pd
print p_q_mw i_pd_ua
.endc
.end
