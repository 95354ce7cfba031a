* ============================================================================
* fixture_figures_start.sp  --  the fixture's figures at a transient's start
* ============================================================================
* Control lines, included after a transient that follows benches/
* fixture_trim.sp with no operating point of its own between them. The
* transient starts from the trimmed, enabled operating point, so its first
* point gives the figures of benches/fixture_figures.sp without a second
* solve. The deck saves v(vccpin), v(irefN) and i(virefN).
let fixture_vcc_v    = v(vccpin)[0]
let fixture_iref1_ma = 1000*i(viref1)[0]
let fixture_iref2_ma = 1000*i(viref2)[0]
let fixture_iref3_ma = 1000*i(viref3)[0]
let fixture_iref1_v  = v(iref1)[0]
let fixture_iref2_v  = v(iref2)[0]
let fixture_iref3_v  = v(iref3)[0]
print fixture_vcc_v fixture_iref1_ma fixture_iref2_ma fixture_iref3_ma
print fixture_iref1_v fixture_iref2_v fixture_iref3_v
let fixture_combined = combined
print fixture_combined
if combined = 1
  let fixture_iref4_ma = 1000*i(viref4)[0]
  let fixture_iref4_v  = v(iref4)[0]
  print fixture_iref4_ma fixture_iref4_v
end
