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
