# Quiescent power over mismatch at typical

## 1. Target and starting point

The specification's limit on quiescent power is 60 mW at typical. The design
target of the Clevra architecture (section 3) is at most 57 mW on every one
of the 8 fixed mismatch seeds, which the design of commit 3de89c3 misses on
two seeds. Any change must keep OP1dB at slow_hot from falling (4.88 dBm
nominal), S21 at 27 GHz at least 12 dB and mu at least 1.04 at typical and
slow_hot, and the IREF pin voltages at slow_cold from rising.

The runs behind every figure are listed below. R0 is the CI run that the
project summary reports. Every later run is `signoff sim signoff/clevra.toml
BENCH --corner CORNER` with `--samples 8` for supply, `--samples 0` for
compress and sparam's own 8 seeds, on the extracted core unless the table
says schematic (`--schematic`). The changes A to C are those of sections 2
to 4. Between commit 0b72291 and 3de89c3 only the layout script's report
moved, so the drawn core is the same.

| Run | Bench | Corner | Samples | Tree | Netlist |
|---|---|---|---|---|---|
| R0 | every row (`signoff run`) | all five | 8 where a row has them | CI run of commit 0b72291 (Clevra, section 3 Results) | extracted |
| R1 | sparam | typical | 8 | commit 3de89c3 | extracted |
| R2 | compress | slow_hot | 0 | commit 3de89c3 | extracted |
| R3 | sparam | slow_cold | 8 | commit 3de89c3 | extracted |
| R4 | sparam | typical | 8 | commit 3de89c3 | schematic |
| R5 | sparam | typical | 8 | working tree of 3de89c3 with change A at 5.0 kohm | schematic |
| R6 | sparam | typical | 8 | working tree of 3de89c3 with change A at 8.0 kohm | schematic |
| R7 | sparam | typical | 8 | working tree of 3de89c3 with change A at 8.0 kohm, drawn | extracted (failed) |
| R8 | sparam | typical | 8 | working tree of 3de89c3 with change B | extracted |
| R9 | compress | slow_hot | 0 | working tree of 3de89c3 with change B | extracted |
| R10 | supply | typical | 8 | working tree of 3de89c3 with change B | extracted |
| R11 | sparam | slow_hot | 8 | working tree of 3de89c3 with change B | extracted |
| R12 | sparam | slow_cold | 8 | working tree of 3de89c3 with change B | extracted |
| R13 | sparam | typical | 8 | working tree of 3de89c3 with change C | extracted |
| R14 | compress | slow_hot | 0 | working tree of 3de89c3 with change C | extracted |
| R15 | supply | typical | 8 | working tree of 3de89c3 with change C | extracted |
| R16 | sparam | slow_hot | 8 | working tree of 3de89c3 with change C | extracted |
| R17 | sparam | slow_cold | 8 | working tree of 3de89c3 with change C | extracted |
| R18 | sparam | typical | 8 | working tree of 3de89c3 with the switches of section 5, drawn | extracted (failed) |

The supply bench of R0 gave 53.7 mW nominal and 51.2 to 58.1 mW over the
seeds (58.1 mW on sample 4). R1 prints each stage's collector current and
mirror ratio, from which the supply current is the three collector currents
plus the three pin currents (each collector current over its ratio). That
current times vcc_v is used below as an estimate of the supply bench's
figure. On R1 it gives 53.64 mW nominal and 51.21 to 58.05 mW over the
seeds, within 0.05 mW of R0. The table below gives R1 per seed.

| Seed | ic1 (mA) | ic2 (mA) | ic3 (mA) | Estimate (mW) |
|---|---|---|---|---|
| nominal | 4.443 | 9.046 | 25.823 | 53.64 |
| 1 | 4.375 | 9.410 | 26.592 | 54.89 |
| 2 | 4.665 | 8.453 | 24.124 | 51.21 |
| 3 | 4.809 | 8.911 | 27.500 | 55.88 |
| 4 | 4.510 | 9.568 | 28.981 | 58.05 |
| 5 | 5.493 | 9.532 | 27.726 | 57.69 |
| 6 | 3.976 | 9.775 | 24.020 | 51.82 |
| 7 | 4.245 | 10.128 | 24.721 | 53.38 |
| 8 | 4.415 | 9.213 | 25.397 | 53.32 |

Seeds 4 and 5 miss. 57 mW allows about 42.1 mA of collector current, so seed
4 must lose 0.97 mA and seed 5 0.66 mA. Seed 4 is 3.16 mA above nominal in
stage 3, seed 5 1.05 mA in stage 1 and 1.90 mA in stage 3. With the nominal
held, the spread above nominal must shrink by about a quarter, or the stage
3 share alone by about a third. The other starting figures are OP1dB at
slow_hot of 4.88 dBm (4.8816 dBm in R2, small-signal gain 15.00 dB, 1-dB input
-9.12 dBm), S21 at slow_hot of 15.09 dB and mu of 1.048 (R0), and IREF pins
at slow_cold of 0.9576, 0.9564 and 0.9575 V nominal, 0.9640, 0.9604 and
0.9621 V on their highest seeds (R3).

## 2. Attempt 1: larger base ballast in stage 3

Change A raises the rppd ballast of every stage 3 unit and reference from
2.0 kohm (l = 3.62 um) to 5.0 kohm (l = 9.46 um) or 8.0 kohm (l = 15.31 um)
in spice/clevra_stage3.sp. The ballast carries the base current, so it
degenerates a unit's area mismatch by 1 + Rb gm / beta. With beta near 670
and a unit's own Ic-Vbe slope near 45 mV at 0.75 mA, 2 kohm gives only 1.05,
and 8 kohm was expected to take the stage 3 spread down by about 12 %. Beta
and the slope come from a one-device ngspice deck on the kit's typical HBT
model (npn13G2, Nx = 1, Vce 1.05 V), not from a bench.

The mismatch draws follow the netlist, so the schematic seeds are not the
extracted ones, and the change is judged on the schematic against the
schematic (R4 to R6).

| Run | Ballast | ic3 nominal | ic3 over seeds | Sigma of ic3 | viref3 nominal | S21 nominal |
|---|---|---|---|---|---|---|
| R4 | 2.0 kohm | 25.822 mA | 23.622 to 26.539 mA | 0.993 mA | 0.9280 V | 20.44 dB |
| R5 | 5.0 kohm | 25.762 mA | 23.683 to 26.435 mA | 0.938 mA | 0.9300 V | 20.87 dB |
| R6 | 8.0 kohm | 25.709 mA | 23.736 to 26.344 mA | 0.889 mA | 0.9320 V | 20.92 dB |

The spread fell by 5.5 % and 10.5 %, close to the 12 % expected at 8 kohm.
Applied to the extracted seeds of R1, 8 kohm would leave seed 4 near 57.6 mW
and seed 5 near 57.4 mW, both above 57 mW. The fit to R4 to R6 puts the
ballast that reaches the target on stage 3 alone near 30 kohm, a drop of
about 80 mV at slow_hot's base current that would hold back the output
stage's DC rise under drive and lift the IREF3 pin. Already at 8 kohm viref3
rises by 4 mV at typical, against a check that it must not rise at
slow_cold.

Drawn with the 15.31 um ballast (DEVICES s3_ballast in
layout/clevra_core.py, `make layout` clean), the core could not be extracted
in R7. The longer resistors of the two mirrored rows join C3 to the
substrate's net, so that C3 is shorted to VCC, VO and GND. The drawing was
not reworked, because the schematic already shows the attempt short of the
target.

The verdict is a miss of the target, at a cost in the IREF3 pin voltage.
Supply and compress were not run on it.

## 3. Attempt 2: IREF3 of 2.88 mA

Change B sets `.param iref3 = 2.88m` in benches/fixture.sp (3.0 mA). Seed 4
needs 0.97 mA less, nearly all in stage 3, and a 4 % lower IREF3 takes about
1.0 mA off its 29 mA. The mirror is unchanged, so the spread scales with the
current and the other stages keep theirs.

| Figure | Start | Change B | Run |
|---|---|---|---|
| ic3 nominal, over seeds | 25.823, 24.02 to 28.98 mA | 24.857, 23.12 to 27.91 mA | R1, R8 |
| estimate nominal, worst seed | 53.64, 58.05 mW | 52.36, 56.65 mW (seed 4) | R1, R8 |
| supply, nominal | 53.7 mW | 52.39 mW | R0, R10 |
| supply, over seeds | 51.2 to 58.1 mW | 50.03 to 56.68 mW (seed 4) | R0, R10 |
| OP1dB at slow_hot, nominal | 4.88 dBm | 4.80 dBm | R2, R9 |
| small-signal gain at slow_hot | 15.00 dB | 14.96 dB | R2, R9 |
| S21 at typical, nominal and lowest seed | 18.64, 18.53 dB | 18.60, 18.48 dB | R1, R8 |
| mu at typical, lowest | 1.0515 | 1.0515 | R1, R8 |
| S21 at slow_hot, nominal and lowest seed | 15.09, 15.00 dB | 15.05, 14.96 dB | R0, R11 |
| mu at slow_hot, nominal and lowest seed | 1.048 | 1.0484, 1.0472 | R0, R11 |
| viref1 to viref3 at slow_cold, nominal | 0.9576, 0.9564, 0.9575 V | 0.9577, 0.9565, 0.9549 V | R3, R12 |
| highest viref3 at slow_cold | 0.9621 V | 0.9595 V | R3, R12 |

The target is met on every seed, and S21, mu and the IREF pins hold (the
IREF1 and IREF2 pins rise by 0.05 mV, with VCC at the pin 0.2 mV higher).
OP1dB at slow_hot falls by 0.08 dB, because the output stage's current still
sets part of the compression there. The change is also one of the pin's
current, which the datasheet gives as 3.0 mA, not of the core.

The verdict is that the target is met but OP1dB at slow_hot falls, and that
the change is one of the tile's reference rather than of the macro. It is
not kept.

## 4. Attempt 3: current moved from stage 3 to stage 2

Change C takes 4 of the 36 output units out (two rows of 8, 2 references and
8) and adds 2 units to stage 2 (7, 2 references and 7), in
spice/clevra_stage2.sp, spice/clevra_stage3.sp and ARRAYS in
layout/clevra_core.py. Stage 3 moves right by one pitch (ARRAY_X 266.7 um),
because the longer stage 2 shorted C2 to E3 at 260 um. `make layout` stays
within every current density (worst 0.953, the VD resistor's ends) and
emitter offset (-0.328 mV). DRC and LVS were not run, as the change was not
kept. The note on OP1dB below 4 dBm on two mismatch seeds at slow_hot
(section Fix) measured the drivers' current as worth three to ten times the
output stage's per milliwatt, so moving 2.7 mA out of stage 3 and 1.4 mA
into stage 2 was expected to save 1.6 mW at typical and keep OP1dB at
slow_hot. The mismatch draws follow the netlist, so the 8 seeds of change C
are other draws than those of R1.

| Figure | Start | Change C | Run |
|---|---|---|---|
| ic2, ic3 nominal | 9.046, 25.823 mA | 10.440, 23.090 mA | R1, R13 |
| estimate nominal, worst seed | 53.64, 58.05 mW | 52.06, 55.20 mW (seed 3) | R1, R13 |
| supply, nominal | 53.7 mW | 52.09 mW | R0, R15 |
| supply, over seeds | 51.2 to 58.1 mW | 49.47 to 55.23 mW (seed 3) | R0, R15 |
| OP1dB at slow_hot, nominal | 4.88 dBm | 4.56 dBm | R2, R14 |
| small-signal gain at slow_hot | 15.00 dB | 14.87 dB | R2, R14 |
| S21 at typical, nominal and lowest seed | 18.64, 18.53 dB | 18.74, 18.27 dB | R1, R13 |
| S11, S22 at typical, nominal | -12.09, -8.86 dB | -11.71, -8.13 dB | R1, R13 |
| mu at typical, lowest | 1.0515 | 1.0517 | R1, R13 |
| S21 at slow_hot, nominal and lowest seed | 15.09, 15.00 dB | 14.97, 14.48 dB | R0, R16 |
| mu at slow_hot, nominal and lowest seed | 1.048 | 1.0484, 1.0474 | R0, R16 |
| viref1 to viref3 at slow_cold, nominal | 0.9576, 0.9564, 0.9575 V | 0.9577, 0.9564, 0.9576 V | R3, R17 |
| highest viref1 to viref3 at slow_cold | 0.9640, 0.9604, 0.9621 V | 0.9599, 0.9590, 0.9606 V | R3, R17 |

The target is met with margin, but OP1dB at slow_hot falls by 0.32 dB. The 1-dB
input at slow_hot comes 0.20 dB earlier (-9.31 against -9.12 dBm) and the
gain is 0.13 dB lower, so the larger stage 2 does not make up for the
smaller output stage. The nominal IREF pins at slow_cold move by at most
0.07 mV. The collector peaks at the fast corners were not run, so what the
larger stage 2 costs there is not known.

The verdict is that the target is met but OP1dB at slow_hot falls. The
change is not kept.

## 5. Result

The best figure that keeps every other check is the design as it stands,
58.1 mW on its worst seed (R0). The lowest worst seed of the attempts is
55.23 mW (change C, R15), at 0.32 dB of OP1dB at slow_hot, and change B gives
56.68 mW (R10) at 0.08 dB.

No attempt was run at the fast corners or through the wakeup, burst, startup
and model benches, and the design stays as it is at commit 3de89c3.

The target is not reachable within the present bias scheme without a loss of
OP1dB at slow_hot. The worst seed is set by the area mismatch of the stage 3
mirror, whose 4 reference instances are fixed by IREF3 (3.0 mA) and the
0.75 mA unit density. More references would need a larger IREF3, and the
power it carries. The base ballast degenerates the mismatch only through the
base current, so reaching the target that way would take about 30 kohm.
Every milliampere taken from the typical current costs OP1dB at slow_hot,
where the output stage's current still holds part of the compression.

One step was tried and not carried to a figure: series switches with 20 um
fingers (AR10 in the Design review of the Clevra plan, section 4), which
would lower the IREF pins and give the slow corners back current that could
pay for a lower typical current. The switch drawing does not yet take
another finger count. With 28, 28 and 56 fingers the extraction joined
source and drain of some fingers, and the bias point failed.

## Outcome

After the series switches moved into the mirrors' diode connections
(doc/notes/switch-finger-table.md), the CI run of commit 127ac14 gave 52.0
to 56.4 mW over the 8 seeds at typical, within the 57 mW target, with
54.0 mW nominal against 53.4 mW before. The seeds are the same, but their
draws fall on the changed extracted netlist, so part of the move is a new
draw rather than the design.
