Clevra RF burst after wake-up
* ============================================================================
* burst.sp  --  enable, a 27 GHz burst 50 ns later, power-down
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Powered down from 1 ns to 26 ns, enabled at 26 ns, a -20 dBm burst from
* 76 ns to 79.5 ns, powered down again at 79.5 ns.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-5)}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 79.5n 0 79.6n {vdd})
Venv   env    0  pwl(0 0 75.9n 0 76n {agen} 79.5n {agen} 79.6n 0)
Bgen   gen    0  V = v(env)*sin(6.283185307*f0*(time-76n))
Rgen   gen    rfin   50
Rload  rfout  0      50

.control
save v(gen) v(rfout) v(pd)
tran 1p 80n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src = v(gen)
let out = v(rfout)
let pd  = v(pd)
set wr_singlescale
set wr_vecnames
wrdata burst.dat pd src out
.endc
.end
