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
* 1.25 ns each with 50 ps between steps, after a -30 dBm step of 1.5 ns that
* is the small-signal reference: -24, -20, -17, -15, -13.5, -12.5, -11.5,
* -10.5, -9.5, -8.5, -7.5, -6.5, -5.5, -4.5, -3.5. Each step is measured over
* its last nanosecond. The envelope holds the open-circuit amplitude,
* sqrt(8 x 50 ohm x P).
.param f0 = 27e9
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(
+  0.000n 0.02000   1.450n 0.02000   1.500n 0.03991   2.700n 0.03991
+  2.750n 0.06325   3.950n 0.06325   4.000n 0.08934   5.200n 0.08934
+  5.250n 0.11247   6.450n 0.11247   6.500n 0.13367   7.700n 0.13367
+  7.750n 0.14998   8.950n 0.14998   9.000n 0.16828  10.200n 0.16828
+ 10.250n 0.18881  11.450n 0.18881  11.500n 0.21185  12.700n 0.21185
+ 12.750n 0.23770  13.950n 0.23770  14.000n 0.26670  15.200n 0.26670
+ 15.250n 0.29925  16.450n 0.29925  16.500n 0.33576  17.700n 0.33576
+ 17.750n 0.37673  18.950n 0.37673  19.000n 0.42270  20.250n 0.42270 )
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The staircase runs in fixed 0.5 ps steps, as compress does, because gear
* integration at 1 ps steps read the 27 GHz gain 0.2 dB low, and steps left to
* the truncation-error control put the 1-dB input 0.3 dB high.
.control
save v(gen) v(rfout) i(vicc)
tran 0.5p 20.25n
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
