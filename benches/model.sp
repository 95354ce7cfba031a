Clevra model fit: wake-up and 27 GHz drive staircase
* ============================================================================
* model.sp  --  stimulus of the model bench, wake-up then drive steps
* ============================================================================

* clevra.model runs this deck twice, on the transistors and on the Verilog-A
* model, replacing the clevra_pa include below with the netlist of each.
.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Powered down from 1 ns to 26 ns and enabled at 26 ns, under a -30 dBm tone,
* which is the first drive step and holds until 50 ns, so that the model's
* first-order wake-up has settled before the steps. Available power steps
* (dBm) from 50 ns, 2 ns each with 50 ps between steps: -24, -20, -17, -15,
* -13.5, -12.5, -11.5, -10.5, -9.5, -8.5, -7.5, -6.5, -5.5, -4.5, -3.5.
* The envelope holds the open-circuit amplitude, sqrt(8 x 50 ohm x P).
.param f0 = 27e9
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  pwl(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0)
Venv   env    0  pwl(
+ 0.000n 0.02000  49.950n 0.02000  50.000n 0.03991  51.950n 0.03991
+ 52.000n 0.06325  53.950n 0.06325  54.000n 0.08934  55.950n 0.08934
+ 56.000n 0.11247  57.950n 0.11247  58.000n 0.13367  59.950n 0.13367
+ 60.000n 0.14998  61.950n 0.14998  62.000n 0.16828  63.950n 0.16828
+ 64.000n 0.18881  65.950n 0.18881  66.000n 0.21185  67.950n 0.21185
+ 68.000n 0.23770  69.950n 0.23770  70.000n 0.26670  71.950n 0.26670
+ 72.000n 0.29925  73.950n 0.29925  74.000n 0.33576  75.950n 0.33576
+ 76.000n 0.37673  77.950n 0.37673  78.000n 0.42270  80.000n 0.42270 )
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

.control
save v(gen) v(rfout) v(pd) v(pdin) i(vipd) i(vicc)
tran 1p 80n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let pd   = v(pd)
let cmd  = v(pdin)
let ipd  = i(vipd)
let icc  = i(vicc)
set wr_singlescale
set wr_vecnames
wrdata run.dat cmd pd src out ipd icc
.endc
.end
