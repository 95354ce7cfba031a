* ============================================================================
* wakeup_runs.sp  --  reference run and wake-up run of the wake-up benches
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Two runs with the -30 dBm tone on from the start. The first is enabled
* throughout, and its gain from 2 ns on is the settled reference. The second
* starts from the powered-down operating point, which stands for a power-down
* long enough for every bias and bypass node to settle, and is enabled at
* 5 ns (the fall of pdin). It ends 60 ns after the enable, 10 ns past the
* 50 ns limit, so that a gain that leaves the band again before the limit is
* seen. A wake-up slower than that has no value and fails its row.
.param f0 = 27e9
.param agen = {sqrt(8*50*1e-6)}
Vsup   vsup   0  {vdd}
Varm   arm    0  0
Vpdsel pdsel  0  pwl(0 1 4.95n 1 5.05n 0)
Bpdin  pdin   0  V = v(vsup)*v(arm)*v(pdsel)
Bgen   gen    0  V = {agen}*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* Both runs step at the same fixed 4 ps, so the gain error of the step is
* common to the reference and the wake-up. A truncation error tolerance of 50
* keeps the error control from cutting the steps.
.control
option trtol=50
.include fixture_trim.sp
op
.include fixture_figures.sp
.include fixture_hold.sp
save v(gen) v(rfout) v(pdin) v(pd)
tran 4p 4n 0 4p
let reference_end_ns = 1e9*time[length(time)-1]
print reference_end_ns
let src = v(gen)
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata reference.dat src out
alter varm dc = 1
tran 4p 65n 0 4p
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let pdin = v(pdin)
let pd   = v(pd)
wrdata wakeup.dat pdin pd src out
.endc
