Clevra wake-up from power-down
* ============================================================================
* wakeup.sp  --  gain settling after a long power-down
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts from the enabled operating point, because HBT self-heating
* stalls at zero current. The -30 dBm tone is on from the start, and the gain
* from 2 ns to the PD command at 4 ns is the settled reference.
* PD is then held for 1006 ns, as a link idles between bursts, so that every
* bias and bypass node reaches its powered-down state. The tone is off from
* 4.5 ns and back on at 1005 ns, 5 ns before the enable (the fall of pdin at
* 1010 ns). The run ends 100 ns after the enable, so that a wake-up slower
* than the 50 ns limit is still measured, and fails its row by its figure
* rather than by a band never entered, which signoff counts as no value.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 3.95n 0 4.05n {vdd} 1009.95n {vdd} 1010.05n 0)
Venv   env    0  pwl(0 {agen} 4.5n {agen} 4.55n 0 1005n 0 1005.05n {agen})
Bgen   gen    0  V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* A TMAX of 250 ps lets the idle run in about 4000 steps. Wherever the tone
* is on, the truncation-error control still keeps the steps near 1 ps.
.control
save v(gen) v(rfout) v(pdin) v(pd)
tran 1p 1110n 0 250p
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let pdin = v(pdin)
let pd   = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat pdin pd src out
.endc
.end
