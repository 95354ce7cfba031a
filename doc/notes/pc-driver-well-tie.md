# Well tie of clevra_pc's driver switches

## Seen

clevra_pc's drivers kept their series switches' NWells at VCC after
clevra_pa's switches and clevra_pc's output arrays had taken theirs to
their sources (Mirror peaking over the mismatch seeds). No row of
signoff/clevra_pc.toml ran the mirror bench over the seeds. `signoff sim
signoff/clevra_pc.toml mirror --corner fast_hot,slow_cold --samples 8 -j 2`
on commit c2008c7 (schematic with estimated wire loads) put 3 of the 8
seeds above 1.2 at fast_hot (IREF1 1.2541 on seed 1, IREF2 1.2500 on seed
6) and 5 at slow_cold (IREF1 1.2330 on seed 5, IREF2 1.2182 on seed 1),
against nominal parts at 1.1740 and 1.1798. The operating point of seed 7
at fast_hot, the first with the small sources, stopped with "timestep too
small" after dynamic gmin stepping, true gmin stepping, source stepping and
the transient fallback had all failed, so that seed had no value.

## Cause

With the well at VCC the switch's source-to-body voltage is VCC less the
pin's voltage, 0.17 V at slow_cold (0.906 V under 1.08 V) and 0.51 V at
fast_hot (0.814 V under 1.32 V). The threshold, and with it the switch's
share of the loop, therefore rises at fast_hot against slow_cold. The loop
moves across the corners more than the pin's own impedance, and the product
of the two ends' nominal peak ratios was 1.385 for IREF1 and 1.373 for
IREF2. The seeds spread each driver's pin by about 0.04 (one standard
deviation at either end), so no loop resistance left room at both ends.

The operating point failed in the mirror bench, not in the drivers. The
bench keeps both sets of sources in the circuit and opens one set with
1 Gohm, and it turned the open set's masters off. Each of that set's diodes
and output devices then sat at zero current, with its nodes held by
picoamperes: on seed 4 at slow_cold with the well tie, the open fixture
diode's gate sat 7 mV under VCC at 19 pA, and its output node at 0.994 V,
where 88 pA of leakage meets the 1 Gohm. Eight such nodes made gmin
stepping long and, on a few parameter sets, fail, and which sets fail is
chaotic. With the well tie alone (rppds 14.25 and 14.75 um) seed 7 at
fast_hot converged, but seed 4 at slow_cold fell to the transient fallback,
whose point left the VCC pin at 1.0629 V, and trims a few parts per million
away from that seed's converged.

Op-only copies of the failing operating points, with only the open set's
masters changed, gave the results below. The iterations are ngspice's
total for the one operating point.

| Operating point | Open set off | Open set at 1 % | Open set at 0.1 % | Open set on |
|---|---|---|---|---|
| seed 4, slow_cold, well tie | fallback, 18638 iterations | dynamic gmin, 5301 | dynamic gmin, 5658 | dynamic gmin, 4241 |
| seed 4 with trims 0.1 % higher | fallback, 16908 | dynamic gmin, 4684 | dynamic gmin, 5578 | dynamic gmin, 4297 |
| seed 7, fast_hot, commit c2008c7 | fallback failed, 7601 | dynamic gmin, 1767 | true gmin, 4878 | not run |

Over 13 trims within 0.12 % of seed 4's, 2 operating points fell to the
fallback with the open set off and none with it on. Over six of them the
operating point took 4241 to 7496 iterations with the set on, against 6232
to 18638 with it off.

## Fix

Each driver's series switch has its NWell on its source at SW, as
clevra_stage1 has, and the loop rppds are re-centred for the seeds' spread.
The switches keep their sizes, so the power-down current is unchanged.

| Stage | Series switch | Well | Loop rppd, L = 0.5 um | rppd at typical |
|---|---|---|---|---|
| 1 | 101 fingers of 10 um at L = 0.3 um | source (was VCC) | 14.6 um (was 16) | 13.7 ohm (was 12.5) |
| 2 | 101 fingers of 10 um at L = 0.3 um | source (was VCC) | 15.1 um (was 16.5) | 13.2 ohm (was 12.1) |

The well tie lowers the product of the two ends to 1.285 for IREF1 and
1.276 for IREF2. The widths put each pin's worst seed of the row at the
same distance from 1.2 at both ends: IREF1 at 1.1923 at fast_hot (seed 1)
and 1.1957 at slow_cold (seed 5), IREF2 at 1.1863 (seed 6) and 1.1853
(seed 1).

The mirror bench runs the open set's masters at 1 % of their current in
place of off, which keeps the open devices in weak inversion and their
nodes defined. The masters follow VCC, so an open set loads it, with about
10 kohm at 1 % and 100 ohm fully on. Fully on, that load moved IREF3A's
peak at slow_cold by 0.0024, and at 1 % no printed peak ratio of either
macro moves by more than 0.00004.

The row mirror_peaking_mismatch of signoff/clevra_pc.toml holds the four
pins over 8 seeds at fast_hot and slow_cold, as clevra_pa's row does.

## Runs

Before is commit c2008c7 and after is commit 6ff0165, each on clevra_pc's
schematic with estimated wire loads, by `signoff sim
signoff/clevra_pc.toml BENCH` with the corners and samples named. Each
figure is the worse of the two sources for that pin.

The mirror bench with `--corner fast_hot,slow_cold --samples 8` put 3 of
the 8 seeds above 1.2 at fast_hot and 5 at slow_cold before, and none
after: the worst seeds after are IREF1 at 1.1923 (fast_hot, seed 1) and
1.1957 (slow_cold, seed 5), and IREF2 at 1.1863 (seed 6) and 1.1853
(seed 1). The seed-by-seed tables were not written into this note.

The nominal peak ratios at every corner (`--samples 0`) are given below,
with the worst pin after.

| Corner | IREF1 before | IREF1 after | IREF2 before | IREF2 after | IREF3A and IREF3B after | Worst pin after |
|---|---:|---:|---:|---:|---:|---|
| typical | 1.0643 | 1.0653 | 1.0789 | 1.0801 | 1.1076 | IREF3A and IREF3B, small source, 1.06 GHz |
| slow_hot | 1.1273 | 1.1216 | 1.0680 | 1.0685 | 1.0899 | IREF1, fixture's source, 10 MHz |
| slow_cold | 1.1798 | 1.1457 | 1.1728 | 1.1433 | 1.1087 | IREF1, fixture's source, 10 MHz |
| fast_hot | 1.1740 | 1.1215 | 1.1709 | 1.1163 | 1.1703 | IREF3A and IREF3B, small source, 1.19 GHz |
| fast_cold | 1.0857 | 1.0799 | 1.1002 | 1.1082 | 1.1500 | IREF3A and IREF3B, small source, 1.26 GHz |

The rows that share the drivers' loops are given below, from the same
commits.

| Row | Bench and corner | Before | After |
|---|---|---:|---:|
| pd_current | supply at fast_hot | 1.8839 uA | 1.8839 uA |
| pd_current | supply at typical | 0.02605 uA | 0.02605 uA |
| iref_headroom | sparam at slow_cold | 0.17297 V | 0.17297 V |
| iref_headroom | sparam at typical | 0.33397 V | 0.33397 V |
| s21_27g | sparam at typical | 20.727 dB | 20.727 dB |
| wakeup | wakeup at slow_cold | 19.70 ns | 19.52 ns |
| wakeup | wakeup at typical | 14.15 ns | 14.07 ns |
| mirror_peaking | mirror, worst of typical, slow_cold and fast_hot | 1.1798 (slow_cold) | 1.1703 (fast_hot) |

The wakeup bench prints no stage's own wake, so copies of its decks at
typical and slow_cold also wrote each stage's bias node. The order is kept,
with stage 1 last. The times below are from the PD pin's fall to 90 % of
each bias node's rise, after (before in parentheses).

| Corner | Stage 1 | Stage 2 | Output arrays |
|---|---:|---:|---:|
| typical | 12.00 ns (12.06) | 5.66 ns (5.71) | 7.95 ns (7.99) |
| slow_cold | 16.92 ns (17.07) | 8.47 ns (8.59) | 11.65 ns (11.72) |

signoff/clevra_pc.toml has no overvoltage bench, so the drivers' pins above
VCC were not run.

clevra_pa's mirror bench, `signoff sim signoff/clevra.toml mirror` on its
extracted core at all five corners nominal and over 8 seeds at fast_hot and
slow_cold, gave the same peak ratios with the open set at 1 % as before
within 0.00004 (commit c2008c7 against the tree of commit 6ff0165). In the
18 runs at fast_hot and slow_cold dynamic gmin stepping failed at no
operating point, against 5 before, on seeds 2 and 8 at fast_hot, which true
gmin stepping then finished.

## Seeds over 32 samples

`signoff sim signoff/clevra_pc.toml mirror --corner
fast_hot,slow_cold,slow_hot --samples 32 -j 2` on commit 6ff0165 gives the
figures below for each pin over its 32 seeds.

| Pin | Corner | Seeds | Mean | SD | Mean + 3 SD | Worst seed | Worst | At 3 sigma |
|---|---|---:|---:|---:|---:|---:|---:|---|
| IREF1 | fast_hot | 30 | 1.1211 | 0.0241 | 1.1934 | 1 | 1.1923 | holds |
| IREF1 | slow_cold | 32 | 1.1517 | 0.0351 | 1.2569 | 28 | 1.2090 | missed |
| IREF1 | slow_hot | 32 | 1.1296 | 0.0314 | 1.2238 | 28 | 1.1834 | missed |
| IREF2 | fast_hot | 30 | 1.1209 | 0.0246 | 1.1947 | 6 | 1.1863 | holds |
| IREF2 | slow_cold | 32 | 1.1414 | 0.0309 | 1.2342 | 31 | 1.1938 | missed |
| IREF2 | slow_hot | 32 | 1.0781 | 0.0146 | 1.1218 | 6 | 1.1148 | holds |
| IREF3A | fast_hot | 30 | 1.1785 | 0.0222 | 1.2451 | 25 | 1.2175 | missed |
| IREF3A | slow_cold | 32 | 1.1030 | 0.0263 | 1.1820 | 18 | 1.1575 | holds |
| IREF3A | slow_hot | 32 | 1.0869 | 0.0237 | 1.1579 | 18 | 1.1369 | holds |
| IREF3B | fast_hot | 30 | 1.1774 | 0.0256 | 1.2540 | 19 | 1.2264 | missed |
| IREF3B | slow_cold | 32 | 1.1030 | 0.0303 | 1.1940 | 14 | 1.1744 | holds |
| IREF3B | slow_hot | 32 | 1.0868 | 0.0277 | 1.1698 | 14 | 1.1530 | holds |

Each row gives the pin's peak ratio, the worse of its two sources, over
the seeds that gave a value. Six of the twelve pins and corners miss 1.2 at
3 sigma, most at slow_cold, where the drivers' pins spread by 0.031 to
0.035 as clevra_pa's do, because the drivers carry clevra_pa's references
(Mirror pins at 3 sigma). Seeds 28 and 31 at fast_hot gave no value: the
operating point with the small sources failed on both (`mirror: the
operating point with the small sources failed`), so every seed's operating
point converges on the row's 8 seeds only. These figures come from the
schematic with estimated wire loads.

## Trials

Every trial ran ngspice alone on copies of the before run's nominal folders
at fast_hot, slow_cold and slow_hot (commit c2008c7, its mirror bench with
the open set off), with the drivers' switches and rppds changed in the
netlist. The figures are the nominal peak ratios of IREF1 and IREF2. The
output arrays' pins did not move in any trial (1.1703, 1.1087 and 1.0899).

The trials are listed below in the order run.

| Trial | Switch well | rppds, stage 1 and 2 | fast_hot | slow_cold | slow_hot | Result |
|---|---|---|---|---|---|---|
| t0 | VCC | 16 and 16.5 um (before) | 1.1740 / 1.1709 | 1.1798 / 1.1728 | 1.1273 / 1.0680 | reproduces the before run |
| t1 | source | 16 and 16.5 um | 1.0730 / 1.0865 | 1.2092 / 1.1943 | 1.1752 / 1.1035 | the loop falls at fast_hot by more than at slow_cold |
| t2 | source | 14 and 14 um | 1.1476 / 1.1634 | 1.1173 / 1.0998 | 1.0974 / 1.0787 | not kept, fast_hot high |
| t3 | source | 12.5 and 12.5 um | 1.2241 / 1.2417 | 1.0572 / 1.0777 | 1.0741 / 1.1403 | not kept |
| t4 | source | 11 and 11 um | 1.3212 / 1.3419 | 1.1338 / 1.1607 | 1.1446 / 1.2189 | not kept |
| t5 | source | 14.5 and 15 um | 1.1257 / 1.1203 | 1.1410 / 1.1395 | 1.1176 / 1.0679 | not kept |
| t6 | source | 15 and 14.5 um | 1.1053 / 1.1410 | 1.1642 / 1.1199 | 1.1373 / 1.0650 | not kept |
| t7 | source | 14.25 and 14.75 um | 1.1364 / 1.1305 | 1.1292 / 1.1298 | 1.1076 / 1.0664 | not kept, centred on the nominal part; over 8 seeds IREF1 reached 1.2085 at fast_hot (seed 1) and 1.1784 at slow_cold |
| t8 | source | 14.6 and 15.1 um | 1.1215 / 1.1163 | 1.1457 / 1.1434 | 1.1216 / 1.0685 | kept, every seed of the row within 1.2 |

Near the kept widths 1 um more of rppd width lowers IREF1's fast_hot peak
by 0.042 and raises its slow_cold peak by 0.047. t7's 8 seeds were run with
`signoff sim` on its netlist, and t8's are the after figures above.
