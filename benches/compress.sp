Clevra compression at 27 GHz
* ============================================================================
* compress.sp  --  output 1-dB compression, collector peak and PAE
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Available power steps (dBm): -24, -20, -17, -15.5, then 0.5 dB steps from
* -14 to -2, so that the 1-dB input of every corner, fast_cold lowest and
* fast_hot highest, falls between two steps 0.5 dB apart. Two steps of
* 0.5 ns, at 1 and 4 dBm, carry the drive at least 10 dB past every corner's
* 1-dB input, where compress looks for the first collector at 1.6 V. They are
* short because the solver takes two to three times longer a nanosecond there,
* and every figure settles within 6 cycles of a step.
* One step a nanosecond below that, 50 ps between steps; the envelope holds
* the open-circuit amplitude, sqrt(8 x 50 ohm x P).
.param f0 = 27e9
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(
+ 0 0  0.300n 0.00000  0.500n 0.03991  1.450n 0.03991
+ 1.500n 0.06325  2.450n 0.06325  2.500n 0.08934  3.450n 0.08934
+ 3.500n 0.10618  4.450n 0.10618  4.500n 0.12619  5.450n 0.12619
+ 5.500n 0.13367  6.450n 0.13367  6.500n 0.14159  7.450n 0.14159
+ 7.500n 0.14998  8.450n 0.14998  8.500n 0.15887  9.450n 0.15887
+ 9.500n 0.16828  10.450n 0.16828  10.500n 0.17825  11.450n 0.17825
+ 11.500n 0.18881  12.450n 0.18881  12.500n 0.20000  13.450n 0.20000
+ 13.500n 0.21185  14.450n 0.21185  14.500n 0.22440  15.450n 0.22440
+ 15.500n 0.23770  16.450n 0.23770  16.500n 0.25179  17.450n 0.25179
+ 17.500n 0.26670  18.450n 0.26670  18.500n 0.28251  19.450n 0.28251
+ 19.500n 0.29925  20.450n 0.29925  20.500n 0.31698  21.450n 0.31698
+ 21.500n 0.33576  22.450n 0.33576  22.500n 0.35566  23.450n 0.35566
+ 23.500n 0.37673  24.450n 0.37673  24.500n 0.39905  25.450n 0.39905
+ 25.500n 0.42270  26.450n 0.42270  26.500n 0.44774  27.450n 0.44774
+ 27.500n 0.47427  28.450n 0.47427  28.500n 0.50238  29.450n 0.50238
+ 29.500n 0.70963  29.950n 0.70963  30.000n 1.00237  30.500n 1.00237 )
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The output array's current is read on its collector bus outside the core,
* shared by its 36 units, because the extracted core renumbers its devices.
* Each driver's collector is read against its own emitter port, as the
* output's is, and each choke's current is its winding's.
* The run keeps 0.5 ps steps: at 1 ps, gear integration read OP1dB at
* slow_hot 0.1 dB high and the collector peak at fast_cold 19 mV high, against
* runs at 0.5 and 0.25 ps that agree within 0.01 dB and 4 mV.
.control
save v(gen) v(rfout) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e1) v(xdut.e2) v(xdut.e3)
save v(vccpin) i(vicc) i(viref1) i(viref2) i(viref3)
save i(l.xdut.lc3w) i(l.xdut.xlc1.lw) i(l.xdut.xlc2.lw) i(l.xdut.xlc3.lw)
tran 0.5p 30.50n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src    = v(gen)
let out    = v(rfout)
let vce    = v(xdut.c3) - v(xdut.e3)
let vce1   = v(xdut.c1) - v(xdut.e1)
let vce2   = v(xdut.c2) - v(xdut.e2)
let c1     = v(xdut.c1)
let c2     = v(xdut.c2)
let icunit = -i(l.xdut.lc3w)/36
let lc1    = -i(l.xdut.xlc1.lw)
let lc2    = -i(l.xdut.xlc2.lw)
let lc3    = -i(l.xdut.xlc3.lw)
let vcc    = v(vccpin)
let isup   = i(vicc) + i(viref1) + i(viref2) + i(viref3)
set wr_singlescale
set wr_vecnames
wrdata compress.dat src out vce vce1 vce2 c1 c2 icunit lc1 lc2 lc3 vcc isup
.endc
.end
