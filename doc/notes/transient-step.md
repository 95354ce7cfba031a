# 27 GHz figures moved with the transient's step

## Seen

Copies of the compress deck at typical (extracted core of commit f1af2fc)
gave OP1dB of 6.71 dBm with a 0.5 ps step, 6.91 dBm with the bench's 1 ps
step, and 7.14 dBm with the truncation-error control under a 250 ps TMAX.
On the resized design, the compress deck run on ngspice with the slow_hot
and fast_cold kit headers (the extracted netlist of f1af2fc with the added
units drawn in by hand) gave the figures below.

| Step | Gain at slow_hot | OP1dB at slow_hot | Gain at fast_cold | Peak at fast_cold |
|---|---|---|---|---|
| 1 ps | 15.30 dB | 5.108 dBm | 21.38 dB | 1.5573 V |
| 0.5 ps | 15.47 dB | 5.000 dBm | 21.49 dB | 1.5414 V |
| 0.25 ps | 15.52 dB | 5.010 dBm | 21.51 dB | 1.5381 V |

## Cause

The sign-off runs with gear integration, which damps a 37 ps cycle
noticeably at 37 points a cycle, so the small-signal gain read from the
transient was 0.1 to 0.2 dB low and the compression point shifted with it.

## Fix

compress and the model's drive staircase run in fixed 0.5 ps steps, where
the figures agree with 0.25 ps within 0.01 dB and 4 mV. The ruggedness deck
uses the same step. The burst bench keeps 1 ps, because its gain has several
dB of margin and its run is 80 ns long, so its gain reads up to 0.2 dB low.
The wakeup bench compares the gain with its own settled gain in the same
run, which the step does not move.

## Trapezoidal integration

The 0.5 ps steps made compress and the model's staircase the longest runs
of the sign-off. Trapezoidal integration does not damp a steady cycle, so
it reads the 27 GHz gain closer to the converged value at twice the step.
Copies of the compress deck of commit 572420e cut to 3 ns, run with ngspice
on the fast_hot kit header and the extracted core, gave the gains below at
-24 and -20 dBm of available power.

| Method and step | Gain at -24 dBm | Gain at -20 dBm | Transient time |
|---|---|---|---|
| gear, 0.25 ps | 17.741 dB | 17.698 dB | 36.5 s |
| gear, 0.5 ps | 17.711 dB | 17.669 dB | 20.3 s |
| gear, 1 ps | 17.584 dB | 17.546 dB | 14.3 s |
| trap, 1 ps | 17.726 dB | 17.684 dB | 12.4 s |
| trap, 2 ps | 17.687 dB | 17.645 dB | 9.3 s |

The sign-off therefore integrates by trap (signoff/clevra.toml), and the
27 GHz transients step at 1 ps where a figure reads an absolute gain or
peak. The wakeup bench and the model's wake-up run compare the gain with a
settled gain read at the same step, so they step at a fixed 4 ps. The
figures of each bench before and after the change are in
doc/notes/signoff-cost.md.

## Collector peaks and the input rating

The note above checked the gain only. The input rating is set where the
first collector's peak reaches 1.6 V on the 1 ps staircase, so the peaks
were checked too, against the same staircase at 0.25 ps and against a drive
held 21 ns at the staircase's crossing after compress's own lead, which
heats the arrays far longer than a 0.75 ns step (their time constant is
about 4.9 ns). `make allowance` of commit 3d815d5 on the extracted core, with
the fixture that holds the VCC pin at the corner's supply (1.32 V) and trims
each reference to its rated current, gave the peaks below at the two steps
around the crossing, the held drive's peak over its last ns and the 1 ps
staircase's at the same input. fast_hot's C2 crosses at -6.58 dBm, between
-7.0 and -6.5 dBm, and fast_cold's C3 at -9.65 dBm, between -10.0 and -9.5
dBm.

| Corner | Collector | Low step, 1 ps | 0.25 ps | High step, 1 ps | 0.25 ps | Staircase at crossing | Held | Lag |
|---|---|---|---|---|---|---|---|---|
| fast_hot | C1 | 1.3643 V | 1.3647 V | 1.3733 V | 1.3736 V | 1.3718 V | 1.3718 V | -0.03 mV |
| fast_hot | C2 | 1.5832 V | 1.5850 V | 1.6033 V | 1.6052 V | 1.6000 V | 1.6014 V | 1.40 mV |
| fast_hot | C3 | 1.5362 V | 1.5341 V | 1.5541 V | 1.5518 V | 1.5512 V | 1.5527 V | 1.54 mV |
| fast_cold | C1 | 1.3281 V | 1.3285 V | 1.3355 V | 1.3358 V | 1.3334 V | 1.3337 V | 0.36 mV |
| fast_cold | C2 | 1.5820 V | 1.5834 V | 1.6028 V | 1.6045 V | 1.5967 V | 1.5983 V | 1.55 mV |
| fast_cold | C3 | 1.5862 V | 1.5842 V | 1.6057 V | 1.6032 V | 1.6000 V | 1.6014 V | 1.36 mV |

At both corners the 1 ps staircase reads C2 low, by up to 1.90 mV (fast_hot,
high step), and C3 high, by up to 2.41 mV, as kit-notes 2.24 found with the
old fixture. The gain reads 0.021 dB low at -24 dBm and 0.007 to 0.008 dB
low at the two steps. At 0.25 ps fast_hot's C2 crosses 0.047 dB lower, at
-6.63 dBm, and at fast_cold C2 crosses first, at -9.61 dBm, 0.04 dB above
C3's 1 ps crossing. C2 and C3 peak 1.36 to 1.55 mV higher on the held drive
than on the staircase at both corners. Of that, 0.5 to 0.9 mV comes in the
slow rise from the third ns of the hold to its last, and the rest is there
by its third ns, which the staircase's short steps also miss. The first ns
after the ramp overshoots the settled peak by up to 9 mV (C1 at fast_hot),
so the held drive is read at its end, where no collector moves by more than
0.03 mV a ns. The slope of the setting collector's peak at the crossing is
40.2 mV/dB (fast_hot, C2) and 39.0 mV/dB (fast_cold, C3).

The stated rating must therefore lie below the 1 ps staircase's crossing by
the step error, 1.90 mV at most, and the lag, 1.55 mV at most: 3.45 mV,
which at the least slope, 39.0 mV/dB, is 0.09 dB. Taken corner by corner,
at each corner's own slope, the two come to 0.086 dB at fast_hot and 0.085
dB at fast_cold. The allowance covers only these two readings of the
nominal staircase; mismatch and the rounding of the stated rating are not in
it. Added at fast_cold's crossing, the two leave C3 about 1 mV under 1.6 V
and bring C2 to 1.600 V, so there stage 2 would set the crossing at much
the same input.

## Seen again on the redrawn core

`make allowance` of commit 77f3ba0, on the core drawn with each coil's pins
side by side and the drivers' split supplies, gives a step error of at most
1.30 mV (C2 at fast_cold, upper step) and a lag of 5.60 mV on C3 at
fast_cold, against 1.90 and 1.55 mV before. Its target first ran the
compress runs into a folder of each corner's own, which clevra.allowance no
longer reads since the ratings moved to one compress run over both corners,
and failed on the missing run; the target now runs compress once over both
fast corners, as make ruggedness does.

The held drive at fast_cold had not settled: C3 still rose 0.23 mV a ns over
its last ns, within the 0.5 mV a ns that the script accepts. The same held
deck at fast_cold with its hold lengthened to 81 ns (one ngspice run, read
by hand at the peak of every fourth ns) puts C3 at 1.6071 to 1.6073 V from
50 ns on, 7.2 mV above the staircase's 1.6000 V, with the supply current
settled at 66.4 mA and the VCC pin at 1.3167 V. make allowance now holds
81 ns, and its run of commit 55bbe04 gives 7.10 mV on C3 at fast_cold over
the last ns, which moved by 0.16 mV from the one before. The ratings take
7.2 mV, the highest of the hand-read windows (THERMAL_LAG_MV in
clevra/characteristics.py). The step error of that run is 1.30 mV, as at
21 ns.

At fast_hot the crossing now lies 3.0 dB past the 1-dB input, where the
compress staircase's steps are 6 dB apart (-5 and +1 dBm). The staircase's
figure at the crossing is the interpolation across that step, and the held
drive puts C3 at 1.6130 V at fast_hot's printed crossing of -3.84 dBm after
21 ns and at 1.6143 V after 81 ns, so fast_hot's true crossing on C3 lies
below the printed one. make large-signal's finer staircase puts it at
-4.06 dBm. It still lies more than 4 dB above fast_cold's, which sets every
rating, so its figure of 24.9 mV is not taken as a lag.

With the step error, the lag and the regulator's 3.5 mV at the least
crossing (C3 at fast_cold on seed 8, 37.4 mV/dB), the allowance is 12.0 mV,
0.32 dB.

## Allowance with the references proportional to absolute temperature

`make allowance` of commit f649374, with the tile's references rising in
proportion to absolute temperature, the E pins moved and the mirrors
re-sized, gives the figures below (build/allowance/allowance.csv of that
run, extracted core). The drive held 81 ns changed by at most 0.001 mV over
its last ns at both corners.

| Corner | Step error (mV) | Thermal lag (mV) | Slope (mV/dB) |
|---|---|---|---|
| fast_hot | 2.494 (C2, upper step) | 7.425 (C3) | 35.93 (C2) |
| fast_cold | 1.460 (C2, upper step) | 8.202 (C3) | 42.01 (C3) |

The rating's allowance takes the largest of each, 2.49 and 8.20 mV, and the
regulator's 0.2 ohm times the supply current's 19.13 mA rise at the least
crossing (C3 at fast_cold on seed 3, 42.98 mV/dB), 3.83 mV: 14.5 mV, or
0.338 dB.

## Allowance with the merged switches, E1's route and the mirrors' well tie

`make allowance` of commit 43a10bb, whose core simulates each switch as one
device, carries E1's link past Lc1 and ties each mirror switch's well to its
source, gives the figures below (build/allowance/allowance.csv of that run,
extracted core). The drive held 81 ns changed by at most 0.001 mV over its
last ns at both corners. The run took 13.9 minutes and 13.9 CPU-minutes,
one ngspice run at a time, beside make ruggedness.

| Corner | Step error (mV) | Thermal lag (mV) | Slope (mV/dB) |
|---|---|---|---|
| fast_hot | 2.158 (C2, upper step) | 7.793 (C3) | 36.76 (C2) |
| fast_cold | 1.314 (C2, lower step) | 8.381 (C3) | 41.10 (C3) |

The rating's allowance takes the largest of each, 2.16 and 8.38 mV, and the
regulator's 0.2 ohm times the supply current's 19.47 mA rise at fast_cold's
crossing, 3.89 mV: 14.43 mV against 14.5 mV before.
The rating takes the regulator's term at the least crossing over the seeds,
seed 1 of fast_cold (18.91 mA, 3.78 mV), so its allowance is 14.3 mV
(datasheet section 3.1, from the clean-clone CI run of commit bb21612).
