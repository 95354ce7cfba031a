Clevra wake-up from power-down
* ============================================================================
* wakeup.sp  --  gain settling after PD falls, under a small tone
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts enabled and powers down at 1 ns, so that the units have
* cooled for 26 ns when PD falls at 27 ns.  The tone is -30 dBm available.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 1n 0 1.1n {vdd} 27n {vdd} 27.1n 0)
Bgen   gen    0  V = agen*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

.control
save v(gen) v(rfout) v(pd)
tran 1p 77n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src = v(gen)
let out = v(rfout)
let pd  = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat pd src out
.endc
.end
