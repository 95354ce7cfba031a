# Output collector above 1.6 V into a 2:1 VSWR load

## Seen

make ruggedness (commit 9394d4d, extracted core) drove each fast corner at
its 50 ohm 1-dB input, -5.29 dBm at fast_hot and -9.31 dBm at fast_cold,
into a 2:1 VSWR load at eight phases. The collector peaked above 1.6 V at
180, 225, 270 and 315 degrees at both corners, at most 1.768 V at fast_hot
and 225 degrees (28.1 - j14.9 ohm), against 1.555 V into 50 ohm. The phases
from 0 to 135 degrees gave 1.34 to 1.51 V.

On the resized design (make ruggedness of commit f8db998, extracted core,
0.5 ps steps) the worst peak is 1.760 V at fast_cold and 225 degrees, and
the peak is above 1.6 V at 7 of the 16 phases, from 180 to 315 degrees
(315 degrees at fast_hot gives 1.576 V).

## Cause

The output line (21.5 ohm, 82 to 86 degrees) is close to a quarter wave, so
it inverts the load. A load below 50 ohm at RFOUT gives the collector more
than its 11 ohm, twice as much at 25 ohm for a lossless quarter wave, and
the same drive then swings the collector further. Into 50 ohm the fast
corners keep only 49 to 83 mV below 1.6 V at the 1-dB point, far less than
that rise.

## Fix

None in this tree. The design target of 1.6 V at every phase is not met, and
the datasheet (section 11) rates the macro as built. Shortening the output
line by 6 degrees lowered the 50 ohm peak by about 76 mV for 0.19 dB of
OP1dB at slow_hot (doc/notes/output-choke-winding.md), so holding 1.6 V at
225 degrees would cost most of the 0.7 dB that slow_hot keeps over its
limit on its worst seed, and was not tried.
