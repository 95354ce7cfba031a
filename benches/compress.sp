Clevra compression at 27 GHz
* ============================================================================
* compress.sp  --  output 1-dB compression, collector peak and PAE
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp
.include rating.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Available power steps (dBm): -24, the small-signal reference, then a 1 ns
* ramp to -14 so that the bias and the chokes' currents follow the drive, then
* 0.5 dB steps of 0.75 ns from -13.5 to -5. The 1-dB input of every corner
* and seed, fast_cold lowest and fast_hot highest, falls between two of them,
* and so does the fast corners' first collector at 1.6 V. Two steps of 0.5 ns,
* at 1 and 4 dBm, carry the drive at least 10 dB past every corner's 1-dB
* input, where compress looks for that collector. Each figure is read over the
* second half of its step, and 50 ps separate the steps. The envelope holds
* the open-circuit amplitude, sqrt(8 x 50 ohm x P). clevra_pc's two arrays
* take 3 dB more drive, so its staircase runs 3 dB higher.
*
* Two corners stop their 0.5 dB steps early, each after its own figures,
* because every step costs 0.75 ns at 1 ps. The slow corners' collectors
* stay near 1.2 V at every drive, so after -7.5 dBm, 1.9 dB past the highest
* 1-dB input over their seeds (-9.39 dBm, slow_hot; clevra_pc's -8.13 dBm
* lies 3.6 dB below its own step), they go straight to the 1 and 4 dBm
* steps, which hold the drive 10 dB past compression. At fast_cold the
* first collector reaches 1.6 V at -7.90 dBm at most over the seeds
* (clevra_pc -6.83 dBm), and the run ends after the step at -6.5 dBm
* (clevra_pc -5.5 dBm), 1.4 and 1.3 dB past it. Every step up to those
* points is the same at any stop (make check of commit db9dfe3).
.param f0 = 27e9
.param drive_offset_db = {combined ? 3 : 0}
.param staircase = {vdd > 1.26 ? 1 : vdd < 1.14 ? -1 : 0}
.csparam staircase = {staircase}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(
+ 0 0  0.300n 0.00000  0.500n 0.03991  1.000n 0.03991
+ 2.000n 0.12619  2.050n 0.13367  2.750n 0.13367  2.800n 0.14159
+ 3.500n 0.14159  3.550n 0.14998  4.250n 0.14998  4.300n 0.15887
+ 5.000n 0.15887  5.050n 0.16828  5.750n 0.16828  5.800n 0.17825
+ 6.500n 0.17825  6.550n 0.18881  7.250n 0.18881  7.300n 0.20000
+ 8.000n 0.20000  8.050n 0.21185  8.750n 0.21185  8.800n 0.22440
+ 9.500n 0.22440  9.550n 0.23770  10.250n 0.23770  10.300n 0.25179
+ 11.000n 0.25179  11.050n 0.26670  11.750n 0.26670  11.800n 0.28251
+ 12.500n 0.28251  12.550n 0.29925  13.250n 0.29925  13.300n 0.31698
+ 14.000n 0.31698  14.050n 0.33576  14.750n 0.33576  14.800n 0.35566
+ 15.500n 0.35566  15.550n 0.70963  16.000n 0.70963  16.050n 1.00237
+ 16.500n 1.00237 )
Bgen   gen    0      V = v(env)*{pow(10, drive_offset_db/20)}*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The output array's current is read on its collector bus outside the core,
* shared by its 36 units, because the extracted core renumbers its devices.
* Each driver's collector is read against its own emitter port, as the
* output's is, and each choke's current is its winding's. clevra_pc's array A
* takes the names of clevra_pa's output stage, and array B adds its own.
.control
.include fixture_trim.sp
op
.include fixture_figures.sp
save v(gen) v(rfout) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2)
save v(vccpin) i(vicc) i(viref1) i(viref2) i(viref3)
save i(l.xdut.xlc1.lw) i(l.xdut.xlc2.lw)
if combined = 1
  save v(xdut.c3a) v(xdut.c3b) v(xdut.e3a) v(xdut.e3b) i(viref4)
  save i(l.xdut.lc3aw) i(l.xdut.xlc3a.lw) i(l.xdut.xlc3b.lw)
else
  save v(xdut.c3) v(xdut.e3) i(l.xdut.lc3w) i(l.xdut.xlc3.lw)
end
let compress_stop = 16.5e-9
if staircase = -1
  alter @venv[pwl] = [ 0 0 0.300n 0 0.500n 0.03991 1.000n 0.03991 2.000n 0.12619
+   2.050n 0.13367 2.750n 0.13367 2.800n 0.14159 3.500n 0.14159 3.550n 0.14998 4.250n 0.14998
+   4.300n 0.15887 5.000n 0.15887 5.050n 0.16828 5.750n 0.16828 5.800n 0.17825 6.500n 0.17825
+   6.550n 0.18881 7.250n 0.18881 7.300n 0.20000 8.000n 0.20000 8.050n 0.21185 8.750n 0.21185
+   8.800n 0.22440 9.500n 0.22440 9.550n 0.23770 10.250n 0.23770 10.300n 0.25179 11.000n 0.25179
+   11.050n 0.26670 11.750n 0.26670 11.800n 0.70963 12.250n 0.70963 12.300n 1.00237 12.750n 1.00237 ]
  let compress_stop = 12.75e-9
end
if staircase = 1
  if $temp < 27
    if combined = 1
      let compress_stop = 10.25e-9
    else
      let compress_stop = 13.25e-9
    end
  end
end
let compress_stop_ns = 1e9*compress_stop
print compress_stop_ns
tran 1p $&compress_stop
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
print rating_dbm
let src    = v(gen)
let out    = v(rfout)
let vce1   = v(xdut.c1) - v(xdut.e1)
let vce2   = v(xdut.c2) - v(xdut.e2)
let c1     = v(xdut.c1)
let c2     = v(xdut.c2)
let lc1    = -i(l.xdut.xlc1.lw)
let lc2    = -i(l.xdut.xlc2.lw)
let vcc    = v(vccpin)
if combined = 1
  let vce    = v(xdut.c3a) - v(xdut.e3a)
  let vceb   = v(xdut.c3b) - v(xdut.e3b)
  let c3     = v(xdut.c3a)
  let c3b    = v(xdut.c3b)
  let icunit = -i(l.xdut.lc3aw)/36
  let lc3    = -i(l.xdut.xlc3a.lw)
  let lc3b   = -i(l.xdut.xlc3b.lw)
  let isup   = i(vicc) + i(viref1) + i(viref2) + i(viref3) + i(viref4)
  set array_b = ( vceb c3 c3b lc3b )
else
  let vce    = v(xdut.c3) - v(xdut.e3)
  let icunit = -i(l.xdut.lc3w)/36
  let lc3    = -i(l.xdut.xlc3.lw)
  let isup   = i(vicc) + i(viref1) + i(viref2) + i(viref3)
  set array_b = ( )
end
set wr_singlescale
set wr_vecnames
wrdata compress.dat src out vce vce1 vce2 c1 c2 icunit lc1 lc2 lc3 vcc isup $array_b
.endc
.end
