# Mirror pins at 3 sigma

## Seen

The row mirror_peaking_mismatch holds the 8 seeds that it runs, but 32
seeds at each end of the loop's range put most pins past 1.2 at 3 sigma
(mean plus three sample standard deviations of the peak ratio, the worse of
the two sources). The table gives the spread on the extracted core of
commit c2008c7.

| Corner | IREF1 | IREF2 | IREF3 | Worst seed |
|---|---|---|---|---|
| fast_hot | 1.0865 +- 0.0160 (1.1345) | 1.1052 +- 0.0196 (1.1641) | 1.1646 +- 0.0223 (1.2315) | IREF3 1.2051 |
| slow_cold | 1.1020 +- 0.0361 (1.2105) | 1.0926 +- 0.0361 (1.2009) | 1.1594 +- 0.0375 (1.2717) | IREF3 1.2589 |
| slow_hot | 1.0958 +- 0.0241 (1.1680) | 1.1352 +- 0.0362 (1.2438) | 1.1425 +- 0.0350 (1.2475) | IREF3 1.2361 |

Each cell is the mean, the standard deviation and, in parentheses, the mean
plus three standard deviations. At slow_cold every pin has a standard
deviation near 0.036, against 0.016 to 0.022 at fast_hot.

## Cause

The spread comes from the references' own HBT mismatch. The kit draws a
10 % area sigma for every npn13G2 instance, whatever its size, and the
VBIC emitter resistance of an Nx = 1 unit, 28.5 ohm at typical, scales
with that area. With two or four references in parallel, the emitter
resistance is about half of each pin's own low-frequency impedance, so a
seed moves the pin by about 4 % while the loop stays where it is. The low
seeds peak at 10 MHz, where the references' self-heating lifts the pin, and
the high seeds near 1.4 GHz with the small source. Two diagnostic runs on
copies of the slow_cold run folders show it. With the references'
mismatch off (mm_ok = 0 on their HBTs) seeds 13, 15 and 19 fall to the
nominal part's figures, and with their self-heating off (selft = 0) the
32 seeds give standard deviations of 0.018 to 0.024. The tile's mirrors do
not take part: with their mismatch off, seeds 10 to 19 give the same peak
ratios to four places.

A change of the loop moves the mean at each end, not this spread. A series
rppd at each pin, an rhigh in series with stage 3's loop and a bias bypass
twice as large each left the standard deviation at slow_cold between 0.026
and 0.044 (doc/attempts/mirror-seeds.md, attempts 6 to 8).

## Fix

Not drawn yet. What removes the spread is a reference whose impedance is
held by a well-matched resistor rather than by the HBT's own emitter
resistance. Each stage gets twice its references, each with an rppd in its
emitter. The rppd lowers each reference's share of the current by the
Vbe that it drops, so that twice the references at half the current each
keep the mirror ratio of 3, 6 and 9, and the pin stays at the voltage of a
reference at the array's density, so iref_headroom keeps its 23 mV. The
rppd also follows the process as the loop's rppd does. On copies of the
run folders of commit c2008c7, with the extracted netlist changed and
nothing redrawn, an emitter rppd of 2.45 um at L = 0.5 um keeps the
quiescent collector currents at typical within 1.3 % (sparam at typical:
4.61, 9.55 and 26.61 mA against 4.62, 9.42 and 26.74 mA), moves them by
+1 % at fast_hot and -2 % at slow_cold, and with the loop rppds at 7.8, 7.8
and 9.6 um puts every pin within 1.2 at 3 sigma at fast_hot, slow_cold and
slow_hot (attempt 11). The drawing needs two more reference cells in every
row, each with its emitter rppd between the device and the emitter bar,
which lengthens every array by two pitches and moves every route and
wiring estimate of the band, so the networks, the ratings and the
allowance follow it. signoff/pending keeps the 3 sigma target
(mirror_sigma_target) until that core is drawn.

## Runs

The 32-seed figures are `signoff sim signoff/clevra.toml mirror --corner C
--samples 32 -j 3` at commit c2008c7 on the extracted core, one corner a
run. The diagnostic and trial runs are ngspice alone on copies of those run
folders, with the named devices changed in the extracted netlist, and
every added device moves the order in which the kit draws its mismatch
numbers, so a trial's seed is another sample than the built design's seed
of the same number.
