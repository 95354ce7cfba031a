# Mirror peaking over the mismatch seeds

## Seen

mirror_peaking held on the nominal parts only. On the extracted core of
commit b2f759c, `signoff sim signoff/clevra.toml mirror --corner
fast_hot,slow_cold --samples 8 -j 2` put 5 of the 8 seeds above 1.2 at
fast_hot (IREF3 on seeds 1, 2, 3, 5 and 8, IREF1 on seed 1) and 2 at
slow_cold (IREF3 on seed 6, IREF2 on seed 7), against nominal parts at
1.1989 and 1.1947. The seed figures differ from those of design review
AR31, because the merged-finger netlist draws the mismatch numbers in
another order.

## Cause

At fast_hot a pin whose loop is above its own low-frequency impedance rises
to the loop's resistance near 1.4 GHz with the small source. At slow_cold a
loop below it lets the pin fall from its 10 MHz value, which the
references' self-heating lifts, to a dip near 0.7 to 1 GHz with the
fixture's source. The seeds move each pin's impedance by about 5 % (IREF1's
mid-band floor spans 32.4 to 35.2 ohm at fast_hot), which raises the peak
at one end of the corners and lowers it at the other, so the loop needs
margin at both ends at once.

Raising the rppd trades one end against the other at about 0.01 of peak
ratio for each 1 % of loop resistance, and the product of the two ends'
ratios stays put. That product is set by how the loop moves from slow_cold
to fast_hot against the pin. The switch's gate drive is the pin's voltage,
0.905 V at slow_cold and 0.81 V at fast_hot, and with its NWell at VCC its
source-to-body voltage is 0.18 V at slow_cold and 0.51 V at fast_hot, so
its threshold rises at fast_hot and its resistance with it. A long rppd
follows the process only a little more than a short one (15.21 over
12.80 ohm from slow_cold to fast_hot at L = 2 um, 15.03 over 12.89 ohm at
L = 0.5 um, kit models alone), because the contacts that a longer body
replaces also rise from fast_hot to slow_cold, by their own negative
temperature coefficient.

## Fix

Each series switch's NWell is tied to its source, the loop's node between
the rppd and the switch, so that its body effect no longer grows with VCC
less the pin voltage. The loop rppds are then re-centred. The switches
keep their sizes, so the power-down current is unchanged. The overvoltage
rating rises, because a pin above VCC no longer biases the switch's body
forward, which lowered its threshold as the pin rose.

| Stage | Series switch | Well | Loop rppd, L = 0.5 um | rppd at typical |
|---|---|---|---|---|
| 1 | 13 fingers of 10 um at L = 0.13 um | source (was VCC) | 12 um (was 17) | 16.7 ohm (was 11.8) |
| 2 | 13 fingers of 10 um at L = 0.13 um | source (was VCC) | 12 um (was 17) | 16.7 ohm (was 11.8) |
| 3 | 63 fingers of 12 um at L = 0.2 um | source (was VCC) | 13 um (was 14.3) | 15.4 ohm (was 14.0) |

In the drawing each section's well tie joins the source bus on Metal2
instead of the VCC line, and the Metal4 VCC line along the bias blocks,
which served only the ties, is gone with its TopMetal2 feed. make layout
passes its current-density and route checks, and `signoff run
signoff/clevra_core.toml --only drc,lvs` passes.

clevra_pc's two output arrays are clevra_stage3 blocks, so they take the
same well tie and rppd. `signoff sim signoff/clevra_pc.toml mirror
--samples 0` on commit 99ac404 (schematic with estimated wire loads) puts
IREF3A and IREF3B at 1.1701 at fast_hot (1.2056 before, the figure that
keeps its row open), 1.1075 at slow_cold and 1.1075 at typical, and the
drivers' pins at 1.1740, 1.1798 and 1.0789 at most. Its seeds, its
power-down current and its overvoltage pins were not run.

Stages 1 and 2 now keep 0.09 or more of margin nominal at both ends. Stage
3 does not reach the aim of 1.15 nominal at fast_hot and slow_cold: its
pin peaks at 1.1655 and 1.1541, though every seed holds 1.2. The levers
tried for it are recorded in doc/attempts/mirror-seeds.md.

## Runs

Before is commit b2f759c and after is commit 99ac404, each on its own
extracted core, by `signoff sim signoff/clevra.toml BENCH` with the corners
and samples named. Each figure is the worse of the two sources for that
pin.

The mirror bench with `--corner fast_hot --samples 8` gives the peak ratios
below.

| Sample | IREF1 before | IREF1 after | IREF2 before | IREF2 after | IREF3 before | IREF3 after |
|---|---:|---:|---:|---:|---:|---:|
| nominal | 1.1226 | 1.0740 | 1.1408 | 1.0894 | 1.1989 | 1.1655 |
| 1 | 1.2132 | 1.1475 | 1.1077 | 1.0904 | 1.2047 | 1.1787 |
| 2 | 1.0791 | 1.0791 | 1.1912 | 1.1329 | 1.2165 | 1.1888 |
| 3 | 1.1687 | 1.1126 | 1.1453 | 1.0968 | 1.2331 | 1.1911 |
| 4 | 1.1032 | 1.0768 | 1.1630 | 1.1084 | 1.1986 | 1.1653 |
| 5 | 1.1419 | 1.0928 | 1.1512 | 1.1004 | 1.2241 | 1.1923 |
| 6 | 1.1230 | 1.0831 | 1.1506 | 1.1006 | 1.1817 | 1.1544 |
| 7 | 1.0820 | 1.0787 | 1.0926 | 1.1268 | 1.1948 | 1.1674 |
| 8 | 1.1335 | 1.0827 | 1.1391 | 1.0899 | 1.2104 | 1.1739 |

The same bench with `--corner slow_cold --samples 8` gives the peak ratios
below.

| Sample | IREF1 before | IREF1 after | IREF2 before | IREF2 after | IREF3 before | IREF3 after |
|---|---:|---:|---:|---:|---:|---:|
| nominal | 1.1349 | 1.0785 | 1.1137 | 1.0704 | 1.1947 | 1.1541 |
| 1 | 1.0744 | 1.1176 | 1.1770 | 1.1160 | 1.1860 | 1.1374 |
| 2 | 1.1933 | 1.1282 | 1.0697 | 1.0897 | 1.1654 | 1.1199 |
| 3 | 1.1095 | 1.0610 | 1.1096 | 1.0692 | 1.1473 | 1.1152 |
| 4 | 1.1769 | 1.1176 | 1.1029 | 1.0689 | 1.1997 | 1.1587 |
| 5 | 1.1213 | 1.0622 | 1.1041 | 1.0687 | 1.1571 | 1.1150 |
| 6 | 1.1149 | 1.0566 | 1.0936 | 1.0673 | 1.2200 | 1.1729 |
| 7 | 1.1902 | 1.1257 | 1.2257 | 1.1602 | 1.2006 | 1.1541 |
| 8 | 1.1334 | 1.0765 | 1.0964 | 1.0678 | 1.1784 | 1.1419 |

The nominal peak ratios at every corner are given below (mirror bench,
`--samples 0`), with the worst pin after.

| Corner | Before | After | Worst pin after |
|---|---:|---:|---|
| typical | 1.1080 | 1.1046 | IREF3, fixture's source, 0.40 GHz |
| slow_hot | 1.1498 | 1.1406 | IREF2, small source, 1.06 GHz |
| slow_cold | 1.1947 | 1.1541 | IREF3, fixture's source, 10 MHz |
| fast_hot | 1.1989 | 1.1655 | IREF3, small source, 1.41 GHz |
| fast_cold | 1.1451 | 1.1492 | IREF3, small source, 1.50 GHz |

The rows that share the loop's devices are given below, from the same
commits and commands.

| Row | Bench and corner | Before | After |
|---|---|---:|---:|
| iref_overvoltage | overvoltage at fast_hot, nominal | 0.02161 V | 0.02615 V |
| iref_overvoltage | overvoltage at fast_hot, least of 8 seeds | 0.02062 V | 0.02494 V |
| pd_current | supply at fast_hot | 1.3865 uA | 1.3866 uA |
| pd_current | supply at slow_hot | 0.0417 uA | 0.0417 uA |
| iref_headroom | sparam, least over the corners run (slow_cold) | 0.1730 V | 0.1729 V |
| s21_27g | sparam at typical | 18.5055 dB | 18.5054 dB |
| s21_27g | sparam at slow_hot | 16.7439 dB | 16.7437 dB |
| mu | sparam at slow_hot | 1.04852 | 1.04852 |
| wakeup | wakeup at slow_cold | 17.52 ns | 17.41 ns |
| wakeup_gated | wakeup_gated at slow_cold | 24.07 ns | 23.96 ns |

After the change the wake-up is 12.59, 11.81, 17.41, 8.70 and 13.33 ns at
typical, slow_hot, slow_cold, fast_hot and fast_cold, and iref_headroom is
0.3339, 0.2296, 0.1729, 0.5055 and 0.4370 V. Before, sparam ran at typical,
slow_hot and slow_cold only, and wakeup at slow_cold only. OP1dB was not
run. The sparam figures move by 0.0002 dB at most.

## Trials

Every trial ran ngspice alone on copies of the run folders of the before
run at fast_hot and slow_cold (commit b2f759c, extracted core), with the
named devices changed in the extracted netlist and nothing redrawn. The
figures are the nominal peak ratios of IREF1, IREF2 and IREF3. A trial
whose switch well is marked "source" has every switch's NWell on its
source.

The trials are listed below in the order run.

| Trial | Change | Switch well | fast_hot | slow_cold | Result |
|---|---|---|---|---|---|
| t0 | none (the before drawing) | VCC | 1.1226 / 1.1408 / 1.1989 | 1.1350 / 1.1137 / 1.1947 | reproduces the before run |
| t1 | rppds at L = 1 um, 28.06, 28.06 and 23.57 um wide, the same resistance at typical | VCC | 1.1211 / 1.1391 / 1.1963 | 1.1335 / 1.1122 / 1.1898 | not kept, 0.003 to 0.005 at each end |
| t2 | rppds at L = 2 um, 50.17, 50.17 and 42.14 um wide | VCC | 1.1201 / 1.1377 / 1.1941 | 1.1330 / 1.1115 / 1.1870 | not kept, 0.005 to 0.008 at each end for three times the area |
| t3 | rppds 10 % narrower (15.45, 15.45 and 13.0 um) | VCC | 1.1485 / 1.1677 / 1.2602 | 1.1078 / 1.0879 / 1.1301 | not kept, trades one end for the other |
| t4 | rppds 14, 14 and 12 um | VCC | 1.1784 / 1.1983 / 1.3159 | 1.0787 / 1.0702 / 1.1008 | not kept |
| t5 | rppds 12, 12 and 10 um | VCC | 1.2316 / 1.2525 / 1.4579 | 1.0804 / 1.0916 / 1.2012 | not kept |
| t6 | rppds 10, 10 and 8 um | VCC | 1.3056 / 1.3282 / 1.6635 | 1.1399 / 1.1556 / 1.3695 | not kept |
| t7 | rppds 8, 8 and 6 um | VCC | no figure, the fixture's figures printed an unequal number of times | 1.2309 / 1.2502 / 1.6332 | not kept |
| t8 | stage 3 bias bypass 1.5 times (45 pF) | VCC | 1.1224 / 1.1412 / 1.1836 | 1.1347 / 1.1157 / 1.1684 | not kept, stage 3 would wake after stage 1 and its bypass has no room in its row |
| t9 | every bias bypass 1.5 times | VCC | 1.1190 / 1.1399 / 1.1839 | 1.1402 / 1.1040 / 1.1692 | not kept, as t8 |
| t10 | switches 16, 16 and 84 fingers, rppds 11.6, 11.6 and 12.5 um | VCC | 1.1137 / 1.1309 / 1.1842 | 1.1330 / 1.1132 / 1.1795 | not kept, 33 % more leakage for 0.015 at each end |
| t11 | switches 10, 10 and 42 fingers, rppds 64, 64 and 20 um | VCC | 1.1394 / 1.1588 / 1.2297 | 1.1360 / 1.1120 / 1.2232 | not kept |
| t12 | sizes of the before drawing | source | 1.1422 / 1.1644 / 1.1240 | 1.1950 / 1.1711 / 1.2218 | the loop falls at fast_hot by more than at slow_cold |
| t13 | rppds 12, 12 and 12 um | source | 1.0739 / 1.0891 / 1.2218 | 1.0787 / 1.0704 / 1.1024 | stages 1 and 2 kept |
| t14 | rppds 9, 9 and 10 um | source | 1.1959 / 1.2154 / 1.3666 | 1.1363 / 1.1516 / 1.1828 | not kept |
| t15 | rppds 7 and 7 um, stage 3 84 fingers with 9 um | source | 1.3368 / 1.3593 / 1.3850 | 1.2517 / 1.2714 / 1.2053 | not kept |
| t16 | rppds 12 and 12 um, stage 3 42 fingers with 20 um | source | 1.0739 / 1.0891 / 1.1359 | 1.0786 / 1.0704 / 1.2671 | not kept |
| t17 | as t16 with 30 um | source | 1.0739 / 1.0891 / 1.3198 | 1.0786 / 1.0704 / 1.4867 | not kept |
| t18 | as t16 with 15 um | source | 1.0739 / 1.0891 / 1.2318 | 1.0787 / 1.0704 / 1.1072 | not kept, the half switch gives no better product of the two ends |
| t19 | as t16 with 12 um | source | 1.0739 / 1.0891 / 1.3766 | 1.0787 / 1.0704 / 1.1760 | not kept |
| t20 | rppds 12, 12 and 13.0 um | source | 1.0739 / 1.0891 / 1.1653 | 1.0787 / 1.0704 / 1.1543 | kept; over 8 seeds at most 1.1976 and 1.1784 |
| t21 | rppds 12, 12 and 13.5 um | source | 1.0739 / 1.0891 / 1.1400 | 1.0787 / 1.0704 / 1.1808 | not kept |

The well tied to the source was also run on copies of the before run's
overvoltage deck at fast_hot, where IREF3 takes 1 uA at 0.02615 V above
VCC (0.02161 V before) and IREF1 and IREF2 at 0.0385 V (0.0326 V), and of
its supply deck at fast_hot, where the power-down current is 1.3867 uA
(1.3865 uA before).
