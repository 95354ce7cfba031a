# Output collector above 1.6 V into a 2:1 VSWR load

## Seen

make ruggedness (commit 9394d4d, extracted core) drove each fast corner at
its 50 ohm 1-dB input, -5.29 dBm at fast_hot and -9.31 dBm at fast_cold,
into a 2:1 VSWR load at eight phases. The collector peaked above 1.6 V at
180, 225, 270 and 315 degrees at both corners, at most 1.768 V at fast_hot
and 225 degrees (28.1 - j14.9 ohm), against 1.555 V into 50 ohm. The phases
from 0 to 135 degrees gave 1.34 to 1.51 V.

## Cause

The output line (21.5 ohm, 86 degrees) is close to a quarter wave, so it
inverts the load. A load below 50 ohm at RFOUT gives the collector more than
its 11 ohm, twice as much at 25 ohm for a lossless quarter wave, and the same
drive then swings the collector further. Into 50 ohm the fast corners keep
only 45 and 58 mV below 1.6 V at the 1-dB point, far less than that rise.

## Fix

None in this tree. The design target of 1.6 V at every phase is not met, and
the datasheet (section 11) rates the macro as built. A fix must lower the
fast corners' collector swing into loads below 50 ohm without costing OP1dB
at slow_hot, which keeps only 0.18 dB over its limit.
