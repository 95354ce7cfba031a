# Output collector at 1.62 V on the extracted core

## Seen

With the networks re-centred on the extracted core, compress gave a
collector peak of 1.616 V at fast_hot and 1.591 V at fast_cold, with OP1dB
of 4.20 dBm at slow_hot (signoff sim compress, extracted core, output choke
447 pH with 4.5 ohm, output line 21.5 ohm and 80 degrees).

## Cause

The drivers now deliver more gain, so at the fast corners the output stage
is driven further before the chain reaches its 1-dB point (OP1dB 9.08 dBm at
fast_hot against 8.88 dBm on the schematic). The line length trades the two
ends against each other: on the compress deck run by hand on the extracted
netlist, 74, 80 and 86 degrees gave 3.96, 4.17 and 4.35 dBm at slow_hot and
1.520, 1.595 and 1.675 V at fast_hot, with a 5 ohm winding.

## Fix

A longer choke allows a larger winding resistance at a Q of 15, whose drop
of the DC current that rises under drive lowers the collector at the fast
corners more than at slow_hot. With 700 pH and 7.5 ohm the line was taken
to 86 degrees. The CI run of commit 05acc3a then gave, on the extracted
core, OP1dB of 4.18 dBm at slow_hot and collector peaks of 1.555 V at
fast_hot and 1.543 V at fast_cold. The 4.5 dBm that the schematic reached before drawing (5.07 dBm
at slow_hot with floorplan wire loads) is not reached on the extracted core.
