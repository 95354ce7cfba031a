* ============================================================================
* fixture_trim.sp  --  trim the tile's references at the enabled point
* ============================================================================
* Control lines, included at the start of a deck's control block while the
* macro is enabled. The operating point is solved once, and each master is
* raised by its output's shortfall over the mirror's ratio, read from the
* diode's current less the trim already held. A trim kept inside the circuit
* as a loop made the operating point fail to converge on mismatch seeds at
* fast_hot, so it is set here between operating points that have none. One
* pass leaves each pin within 0.35 % of its rated current (0.33 % at
* slow_cold, where the trim is largest). A pin held above its compliance,
* 0.15 V below VCC, takes less than a source can deliver, so it is left
* untrimmed for clevra/fixture.py to report. A source that is set to zero
* (under 1 uA in its diode) has nothing to be trimmed to and is left as it is.
op
set fixture_pins = ( 1 2 3 )
if combined = 1
  set fixture_pins = ( 1 2 3 4 )
end
foreach fixture_pin $fixture_pins
  let fixture_room  = v(vccpin) - v(iref$fixture_pin)
  let fixture_diode = i(v.xref{$fixture_pin}.vdiode)
  if fixture_room >= 0.15
    if fixture_diode >= 1e-6
      let fixture_held   = v(held$fixture_pin)
      let fixture_output = i(v.xref{$fixture_pin}.vout)
      let fixture_held   = fixture_held + (fixture_diode - fixture_held - fixture_output)*fixture_diode/fixture_output
      alter vheld$fixture_pin dc = $&fixture_held
    end
  end
end
