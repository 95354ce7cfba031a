# E1's link beside Lc1's winding

## Seen

E1's link runs 43.1 um out from its pin through the 9.7 um channel between
INL and Lc1's winding, 2 um from the winding's reach, and no deck carried
the mutual inductance between the two. In the design review's trial copies
of spice/clevra_pa.sp (section 11), with Lc1 written out and coupled to
Le1, k = +0.15 and -0.15 moved S21 at 27 GHz by +0.52 and -0.54 dB at
typical, and with k = +0.15 the enable bench at fast_cold stopped in
ngspice (exit -11 on the nominal part, timestep too small on half the
seeds).

With the coupling computed from the drawing and carried by a K element
between the link and Lc1's winding (k = -0.181), sparam and compress ran,
but the enable bench at fast_cold gave no value on the nominal part or
either of two seeds: enable found collector 1 spanning 217.68 mV (nominal)
and 260.86 mV (seed 1) before the onset edge, so the modes run did not start
quiescent. That run's operating point put E1 at 0.109 V, C1 at 1.084 V and
IREF1 at 0.991 V, against 0.001, 1.239 and 0.883 V without the coupling.

## Cause

ngspice 45 loads a K element's term, the mutual inductance times the
integration coefficient of the present step, into the matrix in every
analysis, an operating point included, where it sets each inductor's own
term to zero. Before the first transient that coefficient is zero, so a
bench that solves one operating point and then one analysis is right. After
a transient it keeps its last value, 2/h of trap at the last step, and the
operating point of the next run then couples the two inductors' branches
by a resistance, some 24 ohm for 12.2 pH at a 1 ps step. That point put
0.108 V across E1's link, biased stage 1 elsewhere, and the modes run
started from it. A deck of two resistors and two coupled inductors, run by
ngspice alone, shows it: its operating point gives the coupled inductor
0 V before a `tran 1p 10p` and -0.14 mV after it, and the current of its
source falls from 1 A to nearly none. The enable bench, which runs its
modes run after its enable run, and wakeup_runs.sp, whose wake-up run
follows its reference run, meet it. The trial's stop at k = +0.15 was not
rerun. Its modes run would start from the same kind of operating point,
with the coupling of the other sign.

## Fix

layout/routes.py computes the mutual inductance from the drawing, and
`make layout` prints it after the route report. Each conductor is a list of
TopMetal2 strips drawn in the direction of its current, each strip 16
filaments across its width, with Grover's closed form for parallel
filaments at any offset and none between perpendicular ones. E1's current
runs from the stage 1 bar up its arm (16.6 um at 8.7 um, inside the core)
and out along the link (43.1 um at 9.7 um). Lc1's winding is the square of
the route rules on the side of C1 and VD1 that bounds E1's channel (95.0 to
136.1 um, 41.1 um out), wound as tables/coils.md gives it (2 turns of 5 um,
2 um apart). It leaves C1 away from the edge and turns toward E1, the sense
of a single turn from C1 round the square to VD1, and its inner end crosses
under the turns to VD1. The winding's sides nearest E1 carry Lc1's current
toward the edge, against E1's, so the mutual inductance is negative. The
table below gives it as `make layout` of commit 78c7f87 prints it.

| Conductor | M with Lc1's winding (pH) |
|---|---|
| E1's link | -10.51 |
| E1's arm inside the core | -1.65 |
| E1's return | -12.16 |

Against le1 (28.1 pH) and Lc1 (160 pH) that is k = -0.181. Of the link's
share, taken strip by strip with the same functions, the nearest outer side
of the winding gives -11.12 pH, the inner side beside it -4.81 pH, the
crossing to VD1 -1.13 pH and the two far sides +3.47 and +3.06 pH. A
winding of the other sense reverses the sign.

spice/clevra_pa.sp carries it as me1 = -12.2 pH. Xlc1 is a
clevra_coil_coupled (spice/clevra_coil.sp), which holds le1 as the
conductor beside its winding, so that both sit in one subcircuit. It
couples them without a K element: each current is copied through a
100 pH unit inductor by a current-controlled current source, and a
voltage-controlled voltage source of m/unit times that inductor's voltage
sits in series with the other inductor. At DC the unit inductors are shorts
in any analysis, and the modes run at fast_cold now starts with E1 at
0.001 V, C1 at 1.239 V and IREF1 at 0.883 V, as without the coupling. On
the same decks the copies read every sparam figure at typical and slow_hot
as the K element did within 0.0001 dB, and OP1dB within 0.0003 dB
(compress at slow_cold and fast_cold).

## Runs

Every run is `signoff sim signoff/clevra.toml BENCH -j 2` on the extracted
core (`make extract`), before on commit c2008c7 and after on commit
78c7f87. A before figure of a run that was not repeated on commit c2008c7
(the seeds of compress, the eight seeds of enable, burst and wakeup) is the
datasheet's, from the clean-clone CI run of commit bb21612, which gives
every figure that the runs of commit c2008c7 share with it. The first table
is sparam at typical and slow_hot and the nominal parts of slow_cold,
fast_hot and fast_cold (`--samples 0`).

| Corner | S21 at 27 GHz (dB) | S21 in band, least (dB) | S11 in band, worst (dB) | S22 in band, worst (dB) | mu, least | S21 peak (GHz) |
|---|---|---|---|---|---|---|
| typical | 18.23 to 17.57 | 17.33 to 16.62 | -11.13 to -10.75 | -7.658 to -7.613 | 1.053 to 1.053 | 27.9 to 28.1 |
| slow_hot | 16.56 to 16.03 | 16.07 to 15.46 | -10.40 to -10.02 | -8.059 to -7.999 | 1.049 to 1.049 | 27.0 to 27.2 |
| slow_cold | 17.82 to 17.24 | 17.27 to 16.61 | -10.57 to -10.17 | -7.809 to -7.742 | 1.049 to 1.049 | 27.1 to 27.3 |
| fast_hot | 18.11 to 17.38 | 16.94 to 16.19 | -11.33 to -11.24 | -7.640 to -7.611 | 1.058 to 1.058 | 28.8 to 29.1 |
| fast_cold | 19.32 to 18.54 | 18.17 to 17.38 | -11.28 to -11.32 | -7.629 to -7.596 | 1.058 to 1.058 | 28.7 to 29.1 |

With the coupling S21 at 27 GHz falls by 0.52 to 0.77 dB, the passband
moves up by 0.2 to 0.4 GHz, and S11 in the band rises by 0.38 to 0.40 dB at
typical and the slow corners (-10.02 dB at slow_hot, 3.0 dB from its
limit). mu stays as it was. The row s21_peak, judged at typical, keeps
0.4 GHz to its 28.5 GHz. Over the 8 seeds of slow_hot S21 at 27 GHz is 15.96 to 16.54 dB
(16.50 to 17.05 before). The second table is compress at the nominal parts
(`--corner slow_cold,fast_cold --samples 0`, then the other corners).

| Corner | OP1dB (dBm) | 1-dB input (dBm) | Output at the rating (dBm) | Drive window (dB) | C3 peak (V) | C2 peak (V) | C1 peak (V) |
|---|---|---|---|---|---|---|---|
| typical | 7.32 to 7.36 | -9.88 to -9.19 | 7.23 to 6.71 | 3.78 to 3.14 | 1.314 to 1.316 | 1.324 to 1.326 | 1.271 to 1.287 |
| slow_hot | 6.13 to 6.17 | -9.39 to -8.83 | 5.65 to 5.25 | 1.98 to 1.47 | 1.100 to 1.102 | 1.150 to 1.152 | 1.126 to 1.142 |
| slow_cold | 5.25 to 5.30 | -11.50 to -10.89 | 6.40 to 5.99 | 3.05 to 2.49 | 1.154 to 1.155 | 1.153 to 1.154 | 1.131 to 1.144 |
| fast_hot | 9.29 to 9.31 | -7.82 to -7.08 | 7.49 to 6.86 | 3.86 to 3.14 | 1.482 to 1.484 | 1.521 to 1.524 | 1.423 to 1.443 |
| fast_cold | 7.62 to 7.62 | -10.66 to -9.90 | 8.17 to 7.53 | 4.79 to 4.07 | 1.498 to 1.498 | 1.488 to 1.489 | 1.402 to 1.417 |

OP1dB moves by 0.05 dB at most, because the output stage compresses as
before, while the lower gain raises each 1-dB input by 0.56 to 0.76 dB and
takes 0.4 to 0.6 dB off the output at the rating and 0.5 to 0.7 dB off the
drive window. C1 peaks 13 to 20 mV higher at its higher 1-dB input. Over
the 8 seeds of each corner (`compress --corner
slow_hot,slow_cold,fast_hot,fast_cold`) the least OP1dB
is 5.04 dBm (slow_cold, seed 2; 4.99 before), the least drive window
1.37 dB (slow_hot, seed 2; 1.90 before), the least output at the rating
5.15 dBm (slow_hot, seed 2; 5.57 before), the highest C1 1.443 V (fast_hot,
seed 2; 1.423 before) and the highest C3 1.512 V (fast_cold, seed 1, as
before). At fast_cold C3 reaches 1.6 V at -7.72 dBm at the least (seed 1),
0.74 dB above the -8.46 dBm of make ruggedness of commit f5d4143. The
third table is enable at fast_cold (`--corner fast_cold --samples 2`, then
`--samples 8`) and fast_hot (`--samples 0`), each at the rating of
-10.0 dBm. Each run ran to its end, and each highest collector came after
the burst restart.

| Part | Highest collector, before (V) | After (V) | Where |
|---|---|---|---|
| fast_cold, nominal | 1.5370 | 1.5089 | C3 |
| fast_cold, seed 1 | 1.5612 | 1.5322 | C3 |
| fast_cold, seed 2 | 1.5393 | 1.5103 | C3 |
| fast_cold, 8 seeds | 1.538 to 1.561 | 1.510 to 1.532 | C3, or C2 on seeds 4, 6 and 8 |
| fast_hot, nominal | 1.4736 | 1.4553 | C2 |

At fast_cold C2 falls by 16 to 21 mV and C1 rises by up to 6 mV across the
mode changes. The burst gain of the function row falls by 0.51 to 0.74 dB
(16.05 dB at slow_hot), and the wake-up times shorten by 0.07 to 0.12 ns
(wakeup at the five corners, wakeup_gated at slow_cold).

The input rating of -10.0 dBm was left as it is. make ruggedness, make
large-signal, make supply-sweep, make return-sensitivity, make allowance,
the mirror bench over seeds and the whole sign-off run were not rerun with
the coupling. Of the other benches at typical, mirror, startup (also at
fast_cold), supply and overvoltage (fast_hot) ran and met their rows, and
the model bench met model_gain at every corner (0.044 dB at most).
clevra_pc's floorplan places no E1 pin and carries each link as a 3 pH
strap, so no coupling of its E1 link to its Lc1 is computed or carried.
