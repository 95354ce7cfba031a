* ============================================================================
* fixture_hold.sp  --  hold the tile's settings of the enabled point
* ============================================================================
* Control lines, included in a deck's control block after an enabled
* operating point, before a run that starts from power-down. A tile trims its
* references and sets its regulator while enabled and keeps them through a
* power-down, so the references' trims and the regulator's current of that
* point are held from here on.
let fixture_held = v(xref1.trim)
alter vheld1 dc = $&fixture_held
let fixture_held = v(xref2.trim)
alter vheld2 dc = $&fixture_held
let fixture_held = v(xref3.trim)
alter vheld3 dc = $&fixture_held
alter vrefservo dc = 0
let fixture_held = i(lhold)
alter iheld dc = $&fixture_held
alter rhold resistance = 1e12
