Clevra collector peaks across the enable under drive
* ============================================================================
* enable.sp  --  collector peaks through the enable at the rated input
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The run starts from the powered-down operating point, which stands for a
* power-down long enough for every bias node to empty while the fixture's
* mirrors hold the IREF pins at VCC. The 27 GHz tone ramps on from 0.1 to
* 0.3 ns at the datasheet's input rating (drive_dbm), and pdin falls from
* 2.35 to 2.45 ns, through the fixture's PD buffer. The run goes on 25 ns past
* the enable, and enable checks that every collector has settled by its last
* nanosecond.
.param f0        = 27e9
.param drive_dbm = -9.5
.param agen      = {sqrt(8*50*1e-3*pow(10, drive_dbm/10))}
Vsup   vsup   0  {vdd}
Vpdsel pdsel  0  pwl(0 1 2.35n 1 2.45n 0)
Varm   arm    0  1
Bpdin  pdin   0  V = v(vsup)*v(arm)*v(pdsel)
Vramp  ramp   0  pwl(0 0 0.1n 0 0.3n 1)
Bgen   gen    0  V = {agen}*v(ramp)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50
Rload  rfout  0      50

* The tone is on for all but the first 0.1 ns, so the whole run steps at
* 1 ps, as compress does for the collector peaks.
.control
alter varm dc = 0
op
.include fixture_figures.sp
.include fixture_hold.sp
alter varm dc = 1
save v(gen) v(rfout) v(pdin) v(pd) v(iref1) v(iref2) v(iref3)
save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e1) v(xdut.e2) v(xdut.e3)
tran 1p 27.4n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let pdin  = v(pdin)
let pd    = v(pd)
let src   = v(gen)
let out   = v(rfout)
let vce   = v(xdut.c3) - v(xdut.e3)
let vce1  = v(xdut.c1) - v(xdut.e1)
let vce2  = v(xdut.c2) - v(xdut.e2)
let iref1 = v(iref1)
let iref2 = v(iref2)
let iref3 = v(iref3)
set wr_singlescale
set wr_vecnames
wrdata enable.dat pdin pd src out vce1 vce2 vce iref1 iref2 iref3
.endc
.end
