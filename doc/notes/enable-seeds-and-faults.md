# Enable bench on seeds, and the NMOS fault on the trimmed fixture

## Seen

The enable bench had never run over mismatch seeds. Its enable run of seed 7
at fast_cold stopped at its second time step from the powered-down
operating point ("timestep too small" on a stage 2 unit). With gmin raised
to 1e-10 S seed 7 ran and seed 5 stopped in its place.

With the trimmed fixture of commit 2836e84 the NMOS switch fault was no
longer caught. Its stage 3 takes no reference current, so the trim divided
by an output current near zero, the burst deck's operating point failed,
and function_typical gave no value in place of a low gain.

## Cause

From the powered-down operating point every HBT carries almost no current,
and at -20 C its self-heating start is fragile (kit-notes 2.13), so whether
the first steps converge turns on the mismatch draw of a single unit.

A pin that the macro holds at VCC lies beyond the 0.15 V of compliance that
a source needs, so no source can deliver its rated current there, and the
trim and the check of the fixture were asking the tile for what the macro
refused.

## Fix

Both enable transients put 1 Gohm from every node to ground (rshunt),
about 1 nA at the supply. Every seed then ran at fast_cold, and the
collector peaks moved by less than 0.02 mV against runs without it.

benches/fixture_trim.sp trims only a pin that lies at least 0.15 V below
the VCC pin, and clevra/fixture.py counts a pin beyond its compliance
(fixture_pins_beyond_compliance) without holding its current, because the
row iref_headroom judges the macro there. With the fault, IREF3 sits at VCC
and the burst gain is -4.67 dB at typical, which function_typical catches
(CI run of commit c611a3e on a clean clone).
