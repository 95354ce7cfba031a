# Mismatched ratings that did not hold across the mode changes

## Seen

The datasheet rated 1.2, 1.5 and 2:1 VSWR at -11.1, -12.6 and -14.3 dBm
from drive staircases alone (make ruggedness of commit 77f3ba0, extracted
core). The design review (item AR29) ran the CI's enable deck at fast_cold
on seed 8, with the 0.1 ns restart gap and only the load changed to the
ruggedness termination at 225 degrees. At those drives the burst restart
put C3 at 1.6043, 1.6004 and 1.5938 V, above the 1.588 V that 1.6 V less
the allowance leaves.

A reduced trial on the tree with the fixture's references proportional to
absolute temperature (extracted core, 1.2:1 at 225 degrees only, fast_cold
nominal and seeds 1 and 2) shows the same. The staircases cross at
-9.71 dBm on seed 2, which gives a staircase rating of -10.0 dBm. There the
restart puts C3 at 1.6266 V on seed 2, 38 mV above its staircase peak at
the same drive, against 17 mV on seed 1 and 20 mV on the nominal part.

## Cause

A staircase steps the drive of an amplifier that is already driven and
settled, so it meets neither the charge that the enable shares into the
bias nodes, nor a tone that steps on into the quiescent amplifier, nor the
supply ring that a burst's end leaves for its restart. Into 50 ohm these
took the rating 0.6 dB below the staircases', and a mismatched load, which
swings C3 further, is no different. The lift differs by seed, so the
seed that sets the staircase crossing need not set the rating.

## Fix

make ruggedness now rates each VSWR across the enable bench's four mode
changes, on the enable deck with its 50 ohm load replaced by the ruggedness
termination. Each row starts at its staircase rating and steps on the
rating's 0.1 dB grid, chosen from the peaks' slope, until every run holds
every collector within 1.6 V less the row's allowance and the step above
fails on a run. The nominal part of both fast corners and the 8 seeds of
fast_cold are run at the worst phase, and the seeds nearest the limit at
the phases either side. In the reduced trial the 1.2:1 row moved from
-10.0 to -10.9 dBm, set by the burst restart on seed 2 (C3 1.5860 V,
2.7 mV within the 1.5887 V limit), and at -10.8 dBm the restart put C3 at
1.5903 V on the same seed. Every row of the datasheet follows from a full
make ruggedness on the final design, which was not run here.
