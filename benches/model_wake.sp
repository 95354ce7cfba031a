Clevra model fit: wake-up after a long power-down
* ============================================================================
* model_wake.sp  --  wake-up of the model bench
* ============================================================================

* clevra.model runs this deck and model.sp on the transistors and on the
* Verilog-A model, replacing the clevra_pa include below with the netlist of
* each.
.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts from the powered-down operating point, which stands for a
* power-down long enough for every bias and bypass node to settle, as in the
* wakeup bench. The -30 dBm tone is on from the start, and the enable (the
* fall of pdin) comes at 5 ns. The last nanosecond of the run, from 44 ns
* after the enable, is the settled reference, so that the model's first-order
* wake-up settles before it.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Varm   arm    0  1
Vpdsel pdsel  0  pwl(0 1 4.95n 1 5.05n 0)
Bpdin  pdin   0  V = v(vsup)*v(arm)*v(pdsel)
Bgen   gen    0      V = {agen}*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The Verilog-A model holds no charge, so both runs step at a fixed 4 ps, in
* place of steps that its truncation-error control would take past whole
* cycles, and a truncation error tolerance of 50 keeps that control from
* cutting the transistors' steps. The wake-up is read against the same run's
* settled gain, which the step does not move. The stop lies 2 ps off the
* 4 ps grid, because a stop on it left the model run a last step of 5e-24 s,
* at which ngspice stopped.
.control
alter varm dc = 0
.include fixture_trim.sp
op
.include fixture_figures.sp
.include fixture_hold.sp
alter varm dc = 1
save v(gen) v(rfout) v(pd) v(pdin) i(vipd)
option trtol=50
tran 4p 50.002n 0 4p
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let pd   = v(pd)
let cmd  = v(pdin)
let ipd  = i(vipd)
set wr_singlescale
set wr_vecnames
wrdata run.dat cmd pd src out ipd
.endc
.end
