# Extracted core ran five times slower than the schematic

## Seen

With the first drawing of the core, compress took about 13 minutes a corner
on the extracted core against 2 minutes on the schematic (signoff sim
compress at typical, slow_hot and fast_hot, one core each). At that rate the
whole sign-off would not have fitted its CI time.

## Cause

Two causes were found in a 0.5 ns cut of the compress deck run by hand on
the extracted netlist. The extraction makes one device of every MOS finger,
so the three series power-down switches drawn with 5 um fingers became 382
PSP devices, and their evaluation took most of each time step (13.4 s against
5.5 s with the fingers merged by hand). The 905 wiring capacitors, many of
them between nets, then filled in the default sparse solver's matrix, whose
factoring took 1.6 s of the remaining 3.0 s (1.7 s with the capacitors
removed by hand).

## Fix

The series switches are drawn with 55 um fingers (275, 550 and 1100 um at 5,
10 and 20 fingers, against 270, 550 and 1090 um at 54, 110 and 218), so the
extraction has 35 switch devices. Both configurations set KLU, which gave
the same sparam figures as the default solver to five digits on the first
drawing at slow_hot (S21 at 27 GHz 10.696 dB both ways) and cut the
factoring of the 0.5 ns cut from 1.6 s to 0.23 s.

The series switches now close the mirrors' diode connections and carry only
base current, so they are drawn with 10 um fingers again, 38 fingers in all
(doc/notes/switch-finger-table.md).
