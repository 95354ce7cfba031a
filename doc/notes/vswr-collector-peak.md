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

make ruggedness of commit 1b8f659 (the same design, extracted core) gave
the same 2:1 figures and then ran every phase of both fast corners at
smaller reflections, at the same drive, to find the load rating. The worst
phase of each VSWR is given below.

| VSWR | Gamma | Worst peak (V) | Corner | Phase (deg) | Phases above 1.6 V |
|---|---|---|---|---|---|
| 2:1 | 0.333 | 1.760 | fast_cold | 225 | 7 of 16 |
| 1.2:1 | 0.091 | 1.603 | fast_cold | 225 | 1 of 16 |
| 1.1:1 | 0.048 | 1.578 | fast_cold | 225 | 0 of 16 |

At 1.2:1 only fast_cold at 225 degrees goes over, by 3 mV, with 270 degrees
at 1.596 V. fast_hot stays within 1.570 V at every phase. The rating is
therefore 1.1:1, the largest VSWR tried at which every phase held. Only
2:1, 1.2:1 and 1.1:1 were run, so the largest VSWR that holds lies between
1.1:1 and 1.2:1 and was not found more closely. The run reads the output
collector, v(C3) minus v(E3), and not the drivers' collectors.

With the 12.5 ohm VD resistor (doc/notes/driver-collector-peak.md) and
every collector read, make ruggedness of commit e6da73e (extracted core,
31 minutes with six runs at a time) gave the figures below, at -7.97 dBm at
fast_hot and -11.20 dBm at fast_cold.

| VSWR | Gamma | Worst peak (V) | Stage | Corner | Phase (deg) | Phases above 1.6 V |
|---|---|---|---|---|---|---|
| 2:1 | 0.333 | 1.741 | 3 | fast_cold | 225 | 6 of 16 |
| 1.2:1 | 0.091 | 1.583 | 3 | fast_cold | 225 | 0 of 16 |

The drivers stay within 1.571 V (stage 2 at fast_hot and 315 degrees) at
every phase of the 2:1 load, and stage 1 within 1.339 V. The load rating is
therefore 1.2:1, set by the output collector.

After the series switches moved into the mirrors' diode connections, make
ruggedness of commit 127ac14 (extracted core, 41 minutes with four runs at
a time, beside the last half hour of a CI run) gave 1.739 V at 2:1 (6 of 16
phases above 1.6 V) and 1.582 V at 1.2:1, both on stage 3 at fast_cold and
225 degrees, with the drivers within 1.568 V at 2:1. The rating stays
1.2:1.

## Cause

The output line (21.5 ohm, 82 to 86 degrees) is close to a quarter wave, so
it inverts the load. A load below 50 ohm at RFOUT gives the collector more
than its 11 ohm, twice as much at 25 ohm for a lossless quarter wave, and
the same drive then swings the collector further. Into 50 ohm the fast
corners keep only 49 to 83 mV below 1.6 V at the 1-dB point, far less than
that rise. At fast_cold and 225 degrees the rise over the 50 ohm peak of
1.551 V (the same run's compress at fast_cold) is 0.209 V at a reflection of 1/3 and
0.052 V at 1/11, close to proportional to the reflection, so the 49 mV of
margin runs out near 1.2:1.

## Fix

None in this tree. The design target of 1.6 V at every phase of a 2:1 load is
not met, and the datasheet rates the macro as built, at 1.2:1 VSWR at the
fast corners' 50 ohm 1-dB drive (sections 3 and 11). Shortening the output
line by 6 degrees lowered the 50 ohm peak by about 76 mV for 0.19 dB of
OP1dB at slow_hot (doc/notes/output-choke-winding.md), so holding 1.6 V at
225 degrees would cost most of the 0.7 dB that slow_hot keeps over its
limit on its worst seed, and was not tried.

## Since

The load is no longer rated apart from the input. `make ruggedness` of
commit 57d7f53 finds, for each VSWR, the largest input at which every
collector holds 1.6 V at every phase of both fast corners, and the
datasheet's section 3.1 gives one table of VSWR and input. Into 2:1 the
output collector reaches 1.6 V at -13.85 dBm at fast_cold and 225 degrees,
2.66 dB below that corner's 1-dB input, so the plan's 2:1 target stays in
signoff/pending.
