# Test fixture off its rated supply and reference currents

## Seen

The datasheet states VCC as 1.08 to 1.32 V at the pin and the reference
currents as 1.5, 1.5 and 3.0 mA into the pins, but the benches of commit
22c6995 ran the macro at neither. In the CI run's compress records the VCC
pin sat at 1.309 V at the fast corners and 1.070 V at the slow ones. The
choke currents over the mirror ratios in the sparam logs put IREF1 at
1.377 mA and IREF3 at 2.753 mA at slow_cold, 8.2 % short, 4.4 % short at
slow_hot and 2.7 % at typical. With the pin held at 1.32 V, fast_cold at
-9.5 dBm settled with C3 at 1.6121 V, above the rating that the datasheet
drew from the same bench (design review AR20 and AR21).

## Cause

Each corner's supply was applied behind the grid's 0.5 nH and 0.2 ohm, so
the pin sat one grid drop below it. Each reference was a plain 1:1 PMOS
mirror, whose output device has 0.15 to 0.45 V across it against its
diode's 0.5 to 0.6 V, and with L = 1 um it carries 3 to 8 % less than its
diode (tables/source_mos.md, Iout/Imaster at slow_cold).

## Fix

The tile's regulator senses the VCC pin (benches/tile.sp). A 1 H inductor
from the set-point to the pin is its DC path, so every operating point puts
the pin at the corner's supply, and through a transient it carries a fixed
current, so that every change within a run still flows through the grid.
Each reference mirror is trimmed to its rated current at the pin's own
voltage (benches/fixture_trim.sp): every deck first solves the enabled
operating point and raises each master by its output's shortfall over the
mirror's ratio, a fixed current through the rest of the deck, so the pin
sees the plain output device with its own output resistance and
capacitance. One pass leaves every pin within 0.35 %. A trim kept in the
circuit as a loop, settled at each operating point and held by a 1 s time
constant, gave the same currents at typical but left the operating points
of mismatch seeds 3 and 4 at fast_hot unconverged, through gmin and source
stepping, so it was dropped. A run that starts from power-down also holds
the regulator's setting of the enabled point (benches/fixture_hold.sp), as
a tile regulates while enabled and keeps its setting through a power-down,
so in power-down the pin sits one grid drop of the quiescent current (about
10 mV) above the corner's supply.
The supply bench's power-down point and the start-up run from zero keep the
regulator's DC path closed.

Every bench prints the VCC pin and the three pin currents at its enabled
operating point (benches/fixture_figures.sp), and clevra/fixture.py fails the
run when the pin lies more than 1 mV from the corner's supply or a current
more than 1 % from its rating. On the sparam deck at typical the pin sits
within 0.1 mV and every current within 0.01 %. Each row's figure before and
after the change is in doc/notes/fixture-before-after.md.
