Clevra wake-up from power-down
* ============================================================================
* wakeup.sp  --  gain settling after the PD enable, under a small tone
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts from the enabled operating point, because HBT self-heating
* stalls at zero current. The -30 dBm tone is on from the start, and the gain
* from 2 ns to the PD command at 4 ns is the settled reference. PD is commanded
* for 25 ns, so that the units cool, and the enable is the fall of pdin at
* 29 ns. The PD pin's 50 % point follows 0.9 ns later at typical and 1.3 ns at
* slow_cold, behind the buffer and the switches' gates.
* The run is 90 ns, 61 ns after the enable, so that a wake-up slower than the
* 50 ns limit is seen to settle or not. It grew from 77 ns for that reason.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 3.95n 0 4.05n {vdd} 28.95n {vdd} 29.05n 0)
Bgen   gen    0  V = agen*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

.control
save v(gen) v(rfout) v(pdin) v(pd)
tran 1p 90n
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
