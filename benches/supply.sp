Clevra quiescent and power-down supply
* ============================================================================
* supply.sp  --  quiescent power, then power-down current
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Both figures are operating points, enabled and then powered down, so that
* the power-down current is the settled leakage rather than a transient's
* average.
Vsup   vsup   0  {vdd}
Vpdsel pdsel  0  0
Bpdin  pdin   0  V = v(vsup)*v(pdsel)
Rgen   rfin   0  50
Rload  rfout  0  50

.control
.include fixture_trim.sp
op
.include fixture_figures.sp
let isup = i(vicc) + i(viref1) + i(viref2) + i(viref3)
if combined = 1
  let isup = isup + i(viref4)
end
let p_q_mw = 1000*v(vccpin)*isup
print p_q_mw
alter vpdsel dc = 1
op
let isup = i(vicc) + i(viref1) + i(viref2) + i(viref3)
if combined = 1
  let isup = isup + i(viref4)
end
let i_pd_ua = 1e6*isup
let pd_high_v = v(pd)
print i_pd_ua pd_high_v
.endc
.end
