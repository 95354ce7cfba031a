# OP1dB at slow_hot: three design attempts

## 1. Target

The specification's limit on OP1dB is 4 dBm at every corner, and the
amplifier meets it. The design target is higher: at least 5 dBm without
mismatch and at least 4.5 dBm on every one of the 8 fixed seeds at slow_hot.
An attempt is kept only if it holds every other figure below.

| Check | Run | Condition |
|---|---|---|
| OP1dB at slow_hot, nominal | compress | at least 5 dBm |
| OP1dB at slow_hot, 8 seeds | compress | at least 4.5 dBm on every seed |
| output collector peak at fast_hot and fast_cold | compress | vce_peak_v at most 1.56 V |
| stage 2 collector at fast_hot and fast_cold | compress | c2_amp_v no higher than at the start |
| S21 at 27 GHz and mu at slow_hot and typical | sparam | at least 12 dB, at least 1.04 |
| quiescent power at typical | supply | no more than 0.3 mW above the 53.7 mW at the start |

The stage 2 condition exists because that collector already peaks above 1.6
V at the fast corners, about 1.22 V DC plus c2_amp_v. Every run of this
record simulates the extracted core between the lumped coils and lines, with
the drawn wiring's series R and L in clevra_pa.

## 2. Runs

Every run is `signoff sim signoff/clevra.toml BENCH --corner CORNER
--samples N -j 1` with its own `--out` folder under build/ (the seeded run
with `-j 3`), made on the working tree of commit 3de89c3 with the change
named below. That commit's spice/ and drawing are those of commit 0b72291,
whose CI run gave 4.88 dBm nominal and 4.72 to 5.35 dBm over the seeds.
Before each run of a change inside the core, `make layout` drew that change,
so that the run extracted it.

| Run | Change | Bench | Corner | Samples |
|---|---|---|---|---|
| B1 | none | compress | slow_hot | 0 |
| B2 | none | compress | fast_hot | 0 |
| B3 | none | compress | fast_cold | 0 |
| B4 | none | sparam | slow_hot | 0 |
| B5 | none | sparam | typical | 0 |
| B6 | none | supply | typical | 0 |
| L1 | output line 85 degrees | compress | slow_hot | 0 |
| L2 | output line 85 degrees | compress | fast_hot | 0 |
| L3 | output line 85 degrees | compress | fast_cold | 0 |
| D1 | VD resistor 3.1 ohm | compress | slow_hot | 0 |
| D2 | VD resistor 3.1 ohm | compress | fast_cold | 0 |
| D3 | VD resistor 3.1 ohm | compress | fast_hot | 0 |
| D4 | VD resistor 3.1 ohm | sparam | slow_hot | 0 |
| D5 | VD resistor 3.1 ohm | sparam | typical | 0 |
| D6 | VD resistor 3.1 ohm | supply | typical | 0 |
| D7 | VD resistor 3.1 ohm | compress | slow_hot | 8 |
| S1 | stage 3 series coil 30 pH | compress | slow_hot | 0 |

The stage 2 collector peak (v(C2) at the core's port), its DC level and the
split of the compression between the stages are not printed by compress.
They were read from each run's compress.dat with the bench's own step finder
and 27 GHz fundamental (clevra.compress and clevra.waveform), the peak
interpolated at the 1-dB input as compress interpolates vce_peak_v, by a
short script that is not part of the project.

## 3. Starting point

Runs B1 to B6 reproduce the figures of the CI run of 0b72291 that the README
gives. The figures that the attempts move are given below.

| Figure | slow_hot | fast_hot | fast_cold | typical |
|---|---|---|---|---|
| OP1dB | 4.88 dBm (B1) | 8.85 dBm (B2) | 8.83 dBm (B3) | |
| 1-dB input | -9.12 dBm | -8.03 dBm | -11.39 dBm | |
| small-signal gain | 15.00 dB | 17.88 dB | 21.22 dB | |
| vce_peak_v | 1.127 V | 1.517 V | 1.551 V | |
| c2_amp_v | 0.286 V | 0.452 V | 0.414 V | |
| stage 2 collector peak | 1.225 V | 1.626 V | 1.636 V | |
| S21 at 27 GHz, mu | 15.09 dB, 1.048 (B4) | | | 18.64 dB, 1.053 (B5) |
| quiescent power | | | | 53.68 mW (B6) |

At slow_hot the compression is shared by all three stages. The table below
gives each stage's fall in 27 GHz voltage gain from the -24 dBm step to the
-9 dBm step, next to the 1-dB input (B1, and B2 at fast_hot's -8 dBm step).
Each ratio is of node voltages, so a stage's share includes the change of
the next stage's input under drive.

| Ratio | slow_hot, -9 dBm | fast_hot, -8 dBm |
|---|---|---|
| C1 over the source (stage 1) | -0.23 dB | -0.10 dB |
| C2 over C1 (stage 2) | -0.33 dB | -0.23 dB |
| RFOUT over C2 (stage 3 and the output line) | -0.47 dB | -0.67 dB |

At slow_hot C1 sits at 0.962 V at the -24 dBm step, 108 mV below the 1.070 V
VCC pin, nearly all of it across the VD resistor for the drivers' 12.5 mA
(B4). At the 1-dB input C2 swings down to 0.65 V while the output collector
swings from 0.55 V to 1.127 V about its 0.84 V. The fast corners compress
mostly in the output stage, where fast_cold has 9 mV left to the 1.56 V
target and stage 2's collector is 26 to 36 mV above 1.6 V.

## 4. Attempt 1: output line of 85 degrees

### 4.1 Change

The output line Xtlout in spice/clevra_pa.sp goes from 82 to 85 degrees at
21.5 ohm. It is outside the core, so the drawing is unchanged.

### 4.2 Reason

The output stage gives 0.47 dB of the 1 dB at slow_hot, and there it is held
by its current rather than its swing. Its units peak at 1.52 mA against
about 0.66 mA quiescent (B4), while the collector stays below 1.13 V. A
higher load gives more power from the same current. Worked from a lossless
line with Cout, Cb3 and the 50 ohm load, the 3 degrees add about 0.9 ohm of
series reactance ahead of the array at the same 9.1 ohm of resistance, which
cancels more of the array's own output capacitance and raises the load at
the intrinsic collector. The line was shortened from 86 to 82 degrees when
the drivers were enlarged, to give back the peak that they added at the fast
corners (note "Output choke winding that no coil could carry", Fix), so the
cost is expected there.

### 4.3 Figures

The runs of the change are compared with the starting point below.

| Figure | Start | Line 85 degrees |
|---|---|---|
| OP1dB at slow_hot | 4.88 dBm (B1) | 4.98 dBm (L1) |
| small-signal gain at slow_hot | 15.00 dB | 15.05 dB |
| vce_peak_v at slow_hot | 1.127 V | 1.149 V |
| vce_peak_v at fast_hot | 1.517 V (B2) | 1.554 V (L2) |
| vce_peak_v at fast_cold | 1.551 V (B3) | 1.590 V (L3) |
| c2_amp_v at fast_hot | 0.452 V | 0.457 V |
| c2_amp_v at fast_cold | 0.414 V | 0.421 V |

### 4.4 Verdict

Not kept. OP1dB rose by 0.10 dB to 4.98 dBm, short of 5 dBm, and the same
change raised the output collector's peak at fast_cold by 39 mV, to 1.590 V,
above the 1.56 V target. The seeded run, sparam and supply were not run,
because the nominal target was missed. The fast_hot and fast_cold runs were
made to measure the cost of the load line, which bounds any further
lengthening of the line.

## 5. Attempt 2: VD filter resistor of 3.1 ohm

### 5.1 Change

The drivers' supply resistor Xrvd in spice/clevra_core.sp (rsil, 31 um wide)
goes from 26.33 to 13.15 um long, 6.23 to about 3.1 ohm at typical, with the
same length in layout/clevra_core.py. The drawing was remade with `make
layout`, whose current-density report kept its worst ratio at 0.938 (the VD
resistor's contacts at 0.862). DRC and LVS of the changed drawing (`signoff
run signoff/clevra_core.toml`) were not run, because the attempt was not
kept. Each compress run's own extraction gave the resistor as drawn (rsil
l=13.15u w=31u).

### 5.2 Reason

The split of the slow corner in the architecture (Clevra architecture,
section 3.1) gives 6.22 dBm for ss at 1.32 V against 4.88 dBm at 1.08 V, and
says that the drivers' supply headroom holds slow_hot more than the output
stage's current does. The two drivers give 0.56 dB of the 1 dB at slow_hot,
and their supply VD sits about 108 mV below the VCC pin there (section 3).
Halving the resistor gives about 50 mV of that back to both drivers at no
cost in current.

### 5.3 Figures

The runs of the change are compared with the starting point below.

| Figure | Start | VD resistor 3.1 ohm |
|---|---|---|
| OP1dB at slow_hot | 4.88 dBm (B1) | 5.09 dBm (D1) |
| 1-dB input at slow_hot | -9.12 dBm | -8.97 dBm |
| small-signal gain at slow_hot | 15.00 dB | 15.06 dB |
| VD (C2 without drive) at slow_hot | 0.959 V | 1.009 V |
| vce_peak_v at fast_hot | 1.517 V (B2) | 1.525 V (D3) |
| vce_peak_v at fast_cold | 1.551 V (B3) | 1.555 V (D2) |
| c2_amp_v at fast_hot | 0.452 V | 0.463 V |
| c2_amp_v at fast_cold | 0.414 V | 0.418 V |
| stage 2 collector peak at fast_hot | 1.626 V | 1.692 V |
| stage 2 collector peak at fast_cold | 1.636 V | 1.679 V |
| S21 at 27 GHz, mu at slow_hot | 15.09 dB, 1.048 (B4) | 15.15 dB, 1.048 (D4) |
| S21 at 27 GHz, mu at typical | 18.64 dB, 1.053 (B5) | 18.66 dB, 1.053 (D5) |
| quiescent power at typical | 53.68 mW (B6) | 53.77 mW (D6) |
| OP1dB at slow_hot over 8 seeds | 4.72 to 5.35 dBm (CI run of 0b72291) | 4.92 to 5.58 dBm (D7, worst sample 2) |

D7 repeated the nominal run with the same 5.09 dBm as D1. At the -9 dBm step
of D1 the compression of stage 1 fell from 0.23 to 0.21 dB and that of stage
2 from 0.33 to 0.31 dB, while the output stage's rose from 0.47 to 0.48 dB.

### 5.4 Verdict

Not kept. OP1dB at slow_hot reached 5.09 dBm nominal and 4.92 dBm on its
worst seed, and S21, mu, the output collector's peak and the quiescent power
all stayed within their conditions. The cost is stage 2's collector at the
fast corners. The 50 mV given back to VD at slow_hot is given at every
corner, so stage 2's collector peak rose by 66 mV at fast_hot and 43 mV at
fast_cold, to 1.692 and 1.679 V, further above 1.6 V, and c2_amp_v rose as
well. The change takes a collector that is already above 1.6 V further up,
so the resistor stays at 6.23 ohm.

## 6. Attempt 3: stage 3 series coil of 30 pH

### 6.1 Change

The series coil Xls2 in spice/clevra_pa.sp goes from 10 to 30 pH, with the
winding resistance that tables/coils.py gives a one-turn TopMetal2 spiral of
5 um (0.158 ohm). It is outside the core, so the drawing is unchanged.

### 6.2 Reason

Stage 2 gives 0.33 dB of the 1 dB at slow_hot, where C2 swings 0.286 V and
bottoms at 0.65 V, and its swing at the fast corners puts its collector
above 1.6 V. C2 drives the output array's bases through Ls2, the 32 pH base
feed and the 36 coupling capacitors of 5 fF in series. Worked from the
coupling capacitors alone (180 fF, 33 ohm at 27 GHz), the 42 pH in series
steps C2 up into the bases by 1.28, and 62 pH by 1.47, so C2 needs about 13
% less swing for the same drive into stage 3. That relieves stage 2 at both
ends of the supply range at no cost in current.

### 6.3 Figures

The run of the change is compared with the starting point below.

| Figure | Start (B1) | Ls2 30 pH (S1) |
|---|---|---|
| OP1dB at slow_hot | 4.88 dBm | 4.76 dBm |
| small-signal gain at slow_hot | 15.00 dB | 14.84 dB |
| c2_amp_v at slow_hot | 0.286 V | 0.244 V |
| stage 2 collector peak at slow_hot | 1.225 V | 1.184 V |
| stage 2 compression at the -9 dBm step | 0.33 dB | 0.33 dB |

### 6.4 Verdict

Not kept. C2 swung 15 % less, near the 13 % worked out, but stage 2's share
of the compression did not move, and OP1dB fell by 0.12 dB with the gain.
Stage 2 at slow_hot is therefore not held by its own collector swing. Only
the nominal run was made, because the target was missed.

## 7. Result

The best figure is 5.09 dBm at slow_hot without mismatch (D1, VD resistor of
3.1 ohm), which was not kept for stage 2's collector at the fast corners.
The design stays as it was, at 4.88 dBm nominal (B1).

The target is not reachable within the specification's blocks by the knobs
tried here. The slow corner is held by the drivers' headroom and by the
output stage's current, and each knob that gives slow_hot either raises the
load line or the drivers' supply at every corner. Attempt 1 bought 0.10 dB
for 39 mV of output peak at fast_cold, which has 9 mV left, and attempt 2
bought 0.21 dB for 43 to 66 mV on a stage 2 collector that is already above
1.6 V. Relieving stage 2's swing alone (attempt 3) left its compression
where it was and cost 0.12 dB with the gain. A gain at slow_hot that the
fast corners do not pay for needs a supply drop or a current that is smaller
at 1.08 V than at 1.32 V. With mirrors fed from the reference pins the
currents, and so every resistor's drop, are nearly the same at both ends of
the supply range (C1 sits 108 mV below the VCC pin at slow_hot in B1 and 96
mV at fast_hot in B2). Stage 2's collector at the fast corners needs its own
drop or a lower swing first (Design review of the Clevra plan, section 4,
AR8), and any such drop is paid for at slow_hot.

One corner-dependent loss was not tried. The tile's mirrors deliver 1.38 mA
into IREF1 and IREF2 at slow_hot (B4, each stage's collector current over
its mirror ratio) and 1.44 mA at typical (B5) against 1.5 mA, with the IREF
pins 0.16 V below the VCC pin at slow_hot and 0.26 V at typical. A lower pin
voltage (series switches of lower resistance) would give current back at
slow_hot, but also at typical, where the quiescent power has only 0.3 mW to
give.

## Outcome

The target was met by a later change of the bias rather than by these
attempts. With the series switches in the mirrors' diode connections
(doc/notes/switch-finger-table.md) the IREF pins sit about 50 mV lower,
and the CI run of commit 127ac14 gave 5.04 dBm nominal at slow_hot and 4.75
to 5.13 dBm over the 8 seeds there, with 54.0 mW of quiescent power at
typical against 53.4 mW before, as the last paragraph above expected.
