* ============================================================================
* fixture_figures.sp  --  the VCC pin and IREF pin currents, as printed
* ============================================================================
* Control lines, included in a deck's control block after an enabled
* operating point. The post scripts hold these figures to the corner's supply
* and the rated currents at the simulator's temperature (clevra/fixture.py),
* which reads the macro from fixture_combined.
let fixture_vcc_v    = v(vccpin)
let fixture_iref1_ma = 1000*i(viref1)
let fixture_iref2_ma = 1000*i(viref2)
let fixture_iref3_ma = 1000*i(viref3)
let fixture_iref1_v  = v(iref1)
let fixture_iref2_v  = v(iref2)
let fixture_iref3_v  = v(iref3)
let fixture_temp_c   = v(fixture_temp)
print fixture_temp_c
print fixture_vcc_v fixture_iref1_ma fixture_iref2_ma fixture_iref3_ma
print fixture_iref1_v fixture_iref2_v fixture_iref3_v
let fixture_combined = combined
print fixture_combined
if combined = 1
  let fixture_iref4_ma = 1000*i(viref4)
  let fixture_iref4_v  = v(iref4)
  print fixture_iref4_ma fixture_iref4_v
end
