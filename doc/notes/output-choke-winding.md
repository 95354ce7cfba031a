# Output choke winding that no coil could carry

## Seen

The output choke of commit f1af2fc was 700 pH with a 7.5 ohm winding, held
at 7.5 ohm at every temperature. A winding that carries the output stage's
43 mA under drive within TopMetal1's 15 mA/um is at least 2.9 um wide, and
7.5 ohm at that width is about 1.2 mm long, which is more than 1.1 nH as a
loop. With the metal's temperature coefficient in the coil model (3800 ppm/K
from 27 C), the same winding gave a collector peak of 1.591 V at fast_cold,
against 1.543 V without it, and OP1dB of 4.03 dBm at slow_hot, against
4.18 dBm.

## Cause

The winding's drop of the DC current, which rises under drive, was what held
the collector peak at the fast corners, and its resistance had been picked
for that drop rather than from a coil that could be built. A metal winding
also loses about a fifth of its drop at -20 C and gains as much at 85 C, so
it lowers the headroom at slow_hot and raises the peak at fast_cold, the two
corners that bound the output stage.

## Fix

Every coil is now a TopMetal2 spiral sized for its current in
tables/coils.md, and the output choke's winding is 1.46 ohm at 27 C
(2 turns of 5 um, 95 um across, at 0.54 of its current limit). The drop
moved into the core as an rppd resistor of 6.0 ohm between VCC and the new
port VO, 63 um wide for its contacts, with 4 pF of cap_cmim at VO as the
choke's RF ground. rppd changes by about 1 % from -20 to 85 C. The output
line went from 86 to 82 degrees to give back the peak that the stronger
drivers of doc/notes/slow-hot-op1db-mismatch.md add at the fast corners.

The figures of this note come from the compress deck run on ngspice with
each corner's kit header and the extracted netlist of commit f1af2fc from a
signoff sim run folder, the same route as the earlier notes.
