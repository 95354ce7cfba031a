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
* The run starts enabled with no tone, because HBT self-heating stalls at
* zero current. PD is held from 1 ns to the enable at 1007 ns, as in the
* wakeup bench, so that the bias and bypass nodes start from their
* powered-down state, and the idle runs in TMAX steps. The -30 dBm tone comes
* on 5 ns before the enable. The last nanosecond of the run, from 23 ns after
* the enable, is the settled reference, so that the model's first-order
* wake-up settles before it.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 1n 0 1.1n {vdd} 1007n {vdd} 1007.1n 0)
Venv   env    0  pwl(0 0 1002n 0 1002.05n {agen})
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The Verilog-A model holds no charge, so the model run's truncation-error
* control would not see the tone and would step at TMAX, past whole cycles.
* This capacitor on the ideal generator node loads nothing and keeps the steps
* near 1.3 ps wherever the tone is on. The transistors already step finer.
Cstep  gen    0      1n

.control
save v(gen) v(rfout) v(pd) v(pdin) i(vipd)
tran 1p 1031n 0 250p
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
