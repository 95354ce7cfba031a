* ============================================================================
* fixture_hold.sp  --  hold the regulator's setting of the enabled point
* ============================================================================
* Control lines, included in a deck's control block after an enabled
* operating point, before a run that starts from power-down. A tile sets its
* regulator while enabled and keeps it through a power-down, so the current
* of the regulator's DC path at that point is held from here on. The
* references' trims stay as benches/fixture_trim.sp set them.
let fixture_held = i(lhold)
alter iheld dc = $&fixture_held
alter rhold resistance = 1e12
