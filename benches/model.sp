Clevra model fit: 27 GHz drive staircase
* ============================================================================
* model.sp  --  drive steps of the model bench
* ============================================================================

* clevra.model runs this deck and model_wake.sp on the transistors and on the
* Verilog-A model, replacing the clevra_pa include below with the netlist of
* each.
.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts enabled and PD stays low. Available power steps (dBm),
* 0.75 ns each with 50 ps between steps, after a -30 dBm step of 1 ns that is
* the small-signal reference: -24, -20, -17, -15, -13.5, -12.5, -11.5, -10.5,
* -9.5, -8.5, -7.5, -6.5, -5.5, -4.5, -3.5. Each step is measured over the
* second half of its cycles, as compress measures its own. The envelope holds
* the open-circuit amplitude, sqrt(8 x 50 ohm x P).
.param f0 = 27e9
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(
+  0.000n 0.02000   1.000n 0.02000   1.050n 0.03991   1.750n 0.03991
+  1.800n 0.06325   2.500n 0.06325   2.550n 0.08934   3.250n 0.08934
+  3.300n 0.11247   4.000n 0.11247   4.050n 0.13367   4.750n 0.13367
+  4.800n 0.14998   5.500n 0.14998   5.550n 0.16828   6.250n 0.16828
+  6.300n 0.18881   7.000n 0.18881   7.050n 0.21185   7.750n 0.21185
+  7.800n 0.23770   8.500n 0.23770   8.550n 0.26670   9.250n 0.26670
+  9.300n 0.29925  10.000n 0.29925  10.050n 0.33576  10.750n 0.33576
+ 10.800n 0.37673  11.500n 0.37673  11.550n 0.42270  12.250n 0.42270 )
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* Fixed 1 ps steps, as compress takes, because steps left to the
* truncation-error control put the 1-dB input 0.3 dB high.
.control
.include fixture_trim.sp
op
.include fixture_figures.sp
save v(gen) v(rfout) i(vicc)
tran 1p 12.25n 0 1p
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let icc  = i(vicc)
set wr_singlescale
set wr_vecnames
wrdata run.dat src out icc
.endc
.end
