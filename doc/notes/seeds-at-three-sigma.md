# Mirror pins and the 50 ohm rating at 3 sigma on four seeds

## Seen

`make sigma` run on four seeds a corner, to try the target, put most mirror
pins past 1.2 at 3 sigma, and clevra_pa's 50 ohm rating just past its limit.
Four seeds give a coarse standard deviation, so these figures are no record,
but they agree with design review AR37 to AR39.

On clevra_pa's extracted core the pins that miss at 3 sigma are listed below,
as the mean plus three sample standard deviations of the peak ratio, the
worse of the two sources, over seeds 1 to 4.

| Pin | Corner | Mean | SD | Mean + 3 SD | Worst seed |
|---|---|---|---|---|---|
| IREF1 | slow_cold | 1.1066 | 0.0325 | 1.2043 | 2, 1.1315 |
| IREF1 | slow_hot | 1.1091 | 0.0379 | 1.2229 | 1, 1.1637 |
| IREF2 | slow_hot | 1.1460 | 0.0418 | 1.2713 | 2, 1.1917 |
| IREF3 | fast_hot | 1.1810 | 0.0117 | 1.2162 | 3, 1.1911 |

The highest collector across the mode changes at fast_cold had a mean of
1.5497 V and a standard deviation of 12.3 mV at -10.0 dBm, 1.5865 V at
3 sigma against the 1.5857 V of 1.6 V less the allowance of 14.3 mV, and
held at -10.1 dBm (1.5824 V, worst seed 1 at 1.5571 V). Into 2:1 at the
-12.9 dBm that a nominal-only make ruggedness at fast_cold rated, the seeds
reached 1.6469 V at 3 sigma against 1.5883 V, as a rating found without
seeds must be expected to.

On clevra_pc's schematic with estimated wire loads 8 of its 12 pins and
corners miss, worst IREF1 at slow_cold (1.3438 at 3 sigma, seed 2 at 1.2112)
and at fast_hot (1.3254, seed 1 at 1.2541). Its 50 ohm rating holds: 1.5656 V
mean, 2.7 mV standard deviation and 1.5737 V at 3 sigma against 1.5794 V.

## Cause

The mirror loops are centred between the two ends of the pins' range
rather than following the pin's own impedance across the corners, and the
seeds move each pin's impedance by about 5 % (doc/notes/mirror-seed-spread.md),
so the spread over seeds is as large as the nominal margin. IREF2 peaks
highest at slow_hot, a corner that the seeded row does not run. clevra_pc's
drivers keep their switches' NWells at VCC, the body effect that put
clevra_pa's seeds over 1.2 before its wells were tied to their sources.

The 50 ohm rating was set on the worst of the sign-off's 8 seeds (C3 at
1.5612 V on seed 1, 24.5 mV within its limit), and the seeds' spread at
fast_cold takes 3 sigma past that margin.

## Fix

The figures above come before two changes, which the 32-seed record of
`make sigma` (doc/three_sigma.md) was made after. E1's return is now
coupled to Lc1's winding, which lowers the gain and every collector across
the mode changes (doc/notes/e1-link-coupling.md), and the rating's
allowance is 16.7 mV from `make allowance` on that core. clevra_pc's
drivers take clevra_pa's well tie (doc/notes/pc-driver-well-tie.md). The
mirror pins' spread has its own note (doc/notes/mirror-three-sigma.md),
whose cause is the references' area mismatch and whose fix is not drawn
yet.

## Runs

`make sigma SIGMA_SAMPLES=4 SIGMA_VSWRS= SIGMA_JOBS=2` of commit 9416bae and
`make sigma SIGMA_SAMPLES=4 SIGMA_VSWRS=2 SIGMA_JOBS=2` of commit c81a066,
which gave the same mirror and 50 ohm figures and was stopped after the
first 2:1 drive, on the extracted core, the second after `make ruggedness
RUGGED_CORNERS=fast_cold RUGGED_VSWRS=2 RUGGED_NOMINAL=1` of commit f11fcd1,
whose tree held only the datasheet's sentences of commit c81a066 besides.
`make sigma MACRO=pc SIGMA_SAMPLES=4 SIGMA_JOBS=2` of commit 9416bae on the
schematic with estimated wire loads.
