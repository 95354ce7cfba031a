Clevra RF burst after wake-up
* ============================================================================
* burst.sp  --  enable, a 27 GHz burst 50 ns later, power-down
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts from the powered-down operating point and is enabled at
* 1 ns. A -20 dBm burst runs from 51 ns to 54.5 ns, and PD is asserted again
* at 54.5 ns.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-5)}
Vsup   vsup   0  {vdd}
Varm   arm    0  1
Vpdsel pdsel  0  pwl(0 1 0.95n 1 1.05n 0 54.5n 0 54.6n 1)
Bpdin  pdin   0  V = v(vsup)*v(arm)*v(pdsel)
Venv   env    0  pwl(0 0 50.9n 0 51n {agen} 54.5n {agen} 54.6n 0)
Bgen   gen    0  V = v(env)*sin(6.283185307*f0*(time-51n))
Rgen   gen    rfin   50
Rload  rfout  0      50

* The wake-up before the burst runs in steps of up to 100 ps. A truncation
* error tolerance of 1 in place of 7 keeps the steps near 0.7 ps, 1.3 ps at
* most, wherever the tone is on, where at 7 they averaged 1.5 ps and read the
* gain 0.05 dB low.
.control
alter varm dc = 0
.include fixture_trim.sp
op
.include fixture_figures.sp
.include fixture_hold.sp
alter varm dc = 1
save v(gen) v(rfout) v(pd)
option trtol=1
tran 1p 55n 0 100p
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
