Clevra compression at 27 GHz
* ============================================================================
* compress.sp  --  output 1-dB compression, collector peak and PAE
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Available power steps (dBm): -24, -20, -17, -16, -15, -14, -13.5, -13, -12.5, -12, -11.5, -11, -10.5, -10, -9.5, -9, -8.5, -8, -7.5, -7, -6.5, -6, -5.5, -5
* One step a nanosecond, 50 ps between steps; the envelope holds the
* open-circuit amplitude, sqrt(8 x 50 ohm x P).
.param f0 = 27e9
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(
+ 0 0  0.300n 0.00000  0.500n 0.03991  1.450n 0.03991  1.500n 0.06325
+ 2.450n 0.06325  2.500n 0.08934  3.450n 0.08934  3.500n 0.10024
+ 4.450n 0.10024  4.500n 0.11247  5.450n 0.11247  5.500n 0.12619
+ 6.450n 0.12619  6.500n 0.13367  7.450n 0.13367  7.500n 0.14159
+ 8.450n 0.14159  8.500n 0.14998  9.450n 0.14998  9.500n 0.15887
+ 10.450n 0.15887  10.500n 0.16828  11.450n 0.16828  11.500n 0.17825
+ 12.450n 0.17825  12.500n 0.18881  13.450n 0.18881  13.500n 0.20000
+ 14.450n 0.20000  14.500n 0.21185  15.450n 0.21185  15.500n 0.22440
+ 16.450n 0.22440  16.500n 0.23770  17.450n 0.23770  17.500n 0.25179
+ 18.450n 0.25179  18.500n 0.26670  19.450n 0.26670  19.500n 0.28251
+ 20.450n 0.28251  20.500n 0.29925  21.450n 0.29925  21.500n 0.31698
+ 22.450n 0.31698  22.500n 0.33576  23.450n 0.33576  23.500n 0.35566
+ 24.500n 0.35566 )
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The output array's current is read on its collector bus outside the core,
* shared by its 36 units, because the extracted core renumbers its devices.
.control
save v(gen) v(rfout) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e3) v(vccpin) i(vicc) i(viref1) i(viref2) i(viref3)
save i(l.xdut.lc3w)
tran 1p 24.50n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src    = v(gen)
let out    = v(rfout)
let vce    = v(xdut.c3) - v(xdut.e3)
let c1     = v(xdut.c1)
let c2     = v(xdut.c2)
let icunit = -i(l.xdut.lc3w)/36
let vcc    = v(vccpin)
let isup   = i(vicc) + i(viref1) + i(viref2) + i(viref3)
set wr_singlescale
set wr_vecnames
wrdata compress.dat src out vce c1 c2 icunit vcc isup
.endc
.end
