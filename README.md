# Clevra

Clevra is a 27 GHz power amplifier hard macro on IHP SG13G2. It drives the
contactless chip-to-chip link between accelerator tiles from a 1.2 V supply
(1.08 to 1.32 V), and it has a power-down pin so that the link can idle
between bursts. The amplifier is three common-emitter stages of npn13G2 units,
each biased by its own current mirror with MOS power-down switches, with series
coupling and shunt chokes between the stages and a line section that
transforms 50 ohm to the output stage's load of about 11 ohm.

The core is drawn by a gdstk script and extracted, and every row of the
specification is simulated on the extracted core between its lumped coils and
lines, with each coil's least route between its pins and the drawn wiring's
series R and L at the core's ports. Every coil and line joins two pins that
it can span, and each series coil and driver choke joins two pins side by
side on the core's top edge, so that a tile can build it there. A
Verilog-A model (model/clevra_pa.va) gives the gain, AM-AM compression and
wake-up envelope, fitted at each corner to a transistor run of the extracted
core, and the same module is fitted to clevra_pc. The datasheet, doc/datasheet.rst, gives the pins, ratings, electrical
characteristics per corner, the model's parameters, the layout, and the coils
and lines that the macro expects. Its S-parameter plot, from the CI run named
in section 3 on the extracted core, is below.

![S21, S11 and S22 per corner](doc/clevra_sparam.png)

A power-combined variant, clevra_pc, doubles the drivers and combines two of
clevra_pa's output arrays at RFOUT for 3 dB more output power at the same
collector limit. It is a schematic with estimated wire loads, signed off on
its own rows (section 5).

## 1. Block diagram

The signal path is shown below. Coils (L) and lines (TL) are lumped models
outside the drawn core. Everything else is inside clevra_core.

```
                                   VD1                      VD2                      VO
                                    |                        |                        |
                                   Lc1                      Lc2                      Lc3
                                    |                        |                        |
RFIN --+-- TLin --INL--Cc1--+--Q1--C1--Ls1--M1--Cc2--+--Q2--C2--Ls2--M2--Cc3--+--Q3--C3-- TLout --OUTL--+--Cb3-- RFOUT
       |                    |                        |                        |                         |
      Cin                 BIAS1                    BIAS2                    BIAS3                     Cout
      GND               IREF1 PD                 IREF2 PD                 IREF3 PD                     GND
                          E1                       E2                       E3
```

The coupling capacitors Cc1 to Cc3 are split into one cap_cmim per unit, so
that each unit keeps its own base ballast. VD1 and VD2 are the drivers'
supplies, each filtered from VCC inside the core beside its pin. VO is the output choke's supply, 6 ohm of rppd below
VCC inside the core and bypassed there, whose drop of the output stage's
current, which rises under drive, holds the collector peak at the fast
corners. Each array returns its emitters through its own core port (E1 to
E3), which clevra_pa joins to GND through the return's estimated series R
and L.

## 2. Pins

The macro clevra_pa has the pins below, in this order.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked inside, 2 kohm to GND |
| RFOUT | RF output | 50 ohm, DC-blocked inside, 2 kohm to GND |
| VCC | supply | 1.08 to 1.32 V |
| GND | ground | emitters, substrate, RF ground |
| IREF1, IREF2, IREF3 | current input | 1.5, 1.5 and 3.0 mA into the pin at 27 C when enabled, in proportion to absolute temperature (0.84 times at -20 C, 1.19 times at 85 C) |
| PD | CMOS input | high (VCC) powers down, low enables |

## 3. Results

The table below gives every row of the specification from one whole run of
`signoff run signoff/clevra.toml`, the CI run of commit 0f26fdb on a clean
clone, at the five corners, with 8 fixed mismatch seeds at the corners where
each mismatch row is worst (slow_hot for S21, slow_hot and slow_cold for
OP1dB, fast_hot and fast_cold for the collector peaks, typical for the
quiescent power, fast_cold for the collectors across the mode changes,
fast_hot and slow_cold for the mirror pins). The last sixteen rows are the
project's own, on the drivers' collectors, the collectors across the
enable, the burst onset, the burst restart and the PD command, the
passband's centre, the bias mirrors, the reference pins, and the output and
the drive window at the input rating. Every bench runs the macro in a tile
as rated: the tile's regulator holds the VCC pin at the corner's supply at
the enabled operating point, with the grid's 0.5 nH and 0.2 ohm in series
for every transient, and each reference is trimmed to deliver its rated
current at the pin's own voltage, rising in proportion to absolute
temperature from its rating at 27 C, which every bench prints and checks
within 1 mV and 1 % (datasheet sections 4.1, 4.2 and 10). Every figure of
that run comes from the extracted core between its lumped coils and lines,
with each coil's least route between its pins and the drawn wiring's series
R and L in clevra_pa, except model_gain, which compares the Verilog-A model
with a transistor run of the extracted core. The extracted core is Magic's
netlist with each switch's fingers written as one device
(layout/fingers.py), which signoff checks against the schematic and Magic's
capacitance on every run. signoff's own table labels these figures
"schematic" in a configuration of kind models, but its netlists are the
extraction, and the extracted S21 of `signoff run signoff/clevra_core.toml`
in the same CI run, on Magic's netlist with every finger, equals the
s21_27g row at every corner. The worst figure is the one nearest its limit,
with the corner or sample where it fell, and the margin is its distance
from the limit. The margin before is that of commit bb21612, from its
clean-clone CI run on this machine. The datasheet gives every corner.

| Row | Limit | Typical | Worst (where) | Margin | Margin before | Status |
|---|---|---|---|---|---|---|
| s21_27g | >= 10 dB | 17.57 dB | 16.03 dB (slow_hot) | 6.032 dB | 6.556 dB | met |
| s21_band | >= 7 dB | 16.62 dB | 15.46 dB (slow_hot) | 8.462 dB | 9.07 dB | met |
| s11_band | <= -7 dB | -10.75 dB | -10.02 dB (slow_hot) | 3.021 dB | 3.404 dB | met |
| s22_band | <= -5 dB | -7.613 dB | -7.596 dB (fast_cold) | 2.596 dB | 2.629 dB | met |
| mu | >= 1 | 1.053 | 1.049 (slow_hot) | 0.04852 | 0.04852 | met |
| op1db | >= 4 dBm | 7.363 dBm | 5.303 dBm (slow_cold) | 1.303 dBm | 1.253 dBm | met |
| vce_peak | <= 1.6 V | 1.316 V | 1.498 V (fast_cold) | 0.1018 V | 0.1023 V | met |
| startup | <= 1 mV | 0.0008226 mV | 0.003362 mV (fast_cold) | 0.9966 mV | 0.9966 mV | met |
| wakeup | <= 50 ns | 12.44 ns | 17.26 ns (slow_cold) | 32.74 ns | 32.63 ns | met |
| pd_current | <= 2 uA | held at slow_hot and fast_hot | 1.387 uA (fast_hot) | 0.6134 uA | 0.6134 uA | met |
| quiescent | <= 60 mW | 56.17 mW | 56.17 mW (typical) | 3.833 mW | 3.833 mW | met |
| function_typical | >= 10 dB | 17.57 dB | 17.57 dB (typical) | 7.57 dB | 8.21 dB | met |
| function | >= 10 dB | 17.57 dB | 16.05 dB (slow_hot) | 6.045 dB | 6.555 dB | met |
| model_gain | <= 0.5 dB | 0.03483 dB | 0.04398 dB (slow_hot) | 0.456 dB | 0.4363 dB | met |
| s21_27g_mismatch | >= 10 dB | held at slow_hot | 15.96 dB (slow_hot, sample 2) | 5.963 dB | 6.503 dB | met |
| op1db_mismatch | >= 4 dBm | held at slow_hot and slow_cold | 5.036 dBm (slow_cold, sample 2) | 1.036 dBm | 0.9915 dBm | met |
| vce_peak_mismatch | <= 1.6 V | held at fast_hot and fast_cold | 1.512 V (fast_cold, sample 1) | 0.08758 V | 0.08836 V | met |
| quiescent_mismatch | <= 60 mW | held at typical | 58.48 mW (typical, sample 7) | 1.516 mW | 1.516 mW | met |
| pae (stretch) | >= 12 % | 8.055 % | 8.055 % (typical) | -3.945 % | -3.985 % | missed, gates nothing |
| op1db_stretch (stretch) | >= 7 dBm | 7.363 dBm | 7.363 dBm (typical) | 0.3632 dBm | 0.3234 dBm | met, gates nothing |
| wakeup_gated (project) | <= 50 ns | held at slow_cold | 23.85 ns (slow_cold) | 26.15 ns | 26.07 ns | met |
| vce1_peak (project) | <= 1.6 V | 1.287 V | 1.443 V (fast_hot) | 0.1574 V | 0.1773 V | met |
| vce2_peak (project) | <= 1.6 V | 1.326 V | 1.524 V (fast_hot) | 0.07623 V | 0.07906 V | met |
| vce1_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.443 V (fast_hot, sample 2) | 0.1568 V | 0.1769 V | met |
| vce2_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.529 V (fast_hot, sample 3) | 0.07102 V | 0.07338 V | met |
| pout_rating (project) | >= 4 dBm | 6.707 dBm | 5.246 dBm (slow_hot) | 1.246 dBm | 1.653 dBm | met |
| pout_rating_mismatch (project) | >= 4 dBm | held at slow_hot | 5.154 dBm (slow_hot, sample 2) | 1.154 dBm | 1.574 dBm | met |
| drive_window (project) | >= 1 dB | 3.139 dB | 1.471 dB (slow_hot) | 0.4706 dB | 0.9784 dB | met |
| drive_window_mismatch (project) | >= 1 dB | held at slow_hot | 1.37 dB (slow_hot, sample 2) | 0.3702 dB | 0.8949 dB | met |
| enable_peak (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.509 V (fast_cold) | 0.09111 V | 0.06304 V | met |
| enable_peak_mismatch (project) | <= 1.6 V | held at fast_cold | 1.532 V (fast_cold, sample 1) | 0.06777 V | 0.03883 V | met |
| mirror_peaking (project) | <= 1.2 | 1.105 | 1.166 (fast_hot) | 0.03448 | 0.03448 | met |
| mirror_peaking_mismatch (project) | <= 1.2 | held at slow_cold and fast_hot | 1.192 (fast_hot, sample 5) | 0.00771 | 0.0077 | met |
| s21_peak (project) | 25.5 to 28.5 GHz | 28.1 GHz | 28.1 GHz (typical) | 0.4 GHz | 0.6 GHz | met |
| iref_headroom (project) | >= 0.15 V | 0.3339 V | 0.1729 V (slow_cold) | 0.02294 V | 0.02294 V | met |
| iref_overvoltage (project) | >= 0.02 V | held at fast_hot | 0.02615 V (fast_hot) | 0.006153 V | 0.006153 V | met |

One change to clevra_pa since commit bb21612 moves the figures. E1's return
is coupled to Lc1's winding by me1 = -12.2 pH (section 4,
doc/notes/e1-link-coupling.md). Against the CI run of commit bb21612 it
takes 0.53 to 0.78 dB off S21 at 27 GHz over the corners, moves the
passband's peak at typical from 27.9 to 28.1 GHz and raises S11 in the band
at slow_hot from -10.40 to -10.02 dB. The lower gain raises each 1-dB input
by 0.56 to 0.76 dB, while OP1dB rises by 0.05 dB at most. The output at
the input rating falls by 0.40 to 0.64 dB and the drive window by 0.51 to
0.72 dB, to 1.47 dB at slow_hot and 1.37 dB on its seed 2. The first
driver's collector peaks 13 to 20 mV higher at its higher 1-dB input, and
across the enable bench's mode changes at fast_cold the highest collector
falls by 28 mV on the nominal part and 29 mV on seed 1. The model's fit
follows the transistors at each corner, so model_gain is 0.044 dB at most.
The coupling leaves the operating point as it was, so the quiescent
power, the power-down current and the reference pins' rows give the figures
of commit bb21612. The mirror bench now runs the open one of its two sources at 1 %
rather than off, which leaves every figure of the mirror rows as it was in
that run. The sign-off integrates by trap at 1 ps steps wherever the 27 GHz
tone is on, which reads the collector peaks within 3.24 mV of a 0.25 ps run
(make allowance of commit c4f3508, doc/notes/transient-step.md).

The datasheet rates the available input at RFIN at -10.0 dBm into 50 ohm,
a step of 0.1 dB at which every collector stays within 1.6 V less the
rating's allowance, in compress and across every mode change, on the
nominal parts of both fast corners and on every seed of fast_cold. The
allowance covers what the staircase does not read: trap's step error
(3.24 mV, `make allowance` of commit c4f3508), the staircase's lag behind a
drive held 81 ns at the crossing (9.53 mV, at fast_hot), and a tile
regulator that restores the VCC pin under a long held drive (0.2 ohm times
the rise of the supply current, 3.77 mV at the least crossing, seed 1 of
fast_cold), 16.5 mV in all. compress's least crossing is C3 at fast_cold on
seed 1, at -7.72 dBm, and less its allowance of 0.43 dB it would rate the
input at -8.2 dBm. The enable bench binds first, with the
enable from a long power-down, a burst onset with the burst bench's 0.1 ns
edge, the burst's end and its restart 0.1 ns later (the gap that lifted a
collector most in `make burst-gap`, doc/burst_gap.md), and PD raised under
the drive. The restart overshoots most, because the supply rings up when
the current falls: at -10.0 dBm C3 peaks at 1.5322 V after the restart on
seed 1 at fast_cold, 51.2 mV within 1.6 V less the allowance, where commit
bb21612 put it at 1.5612 V. The rating was not raised, because no enable
run over the seeds was made above -10.0 dBm on this core. It misses its
target of 2 dB above both fast corners' 1-dB inputs (-5.1 dBm, from
fast_hot's -7.08 dBm), and three recorded attempts with larger drops reached
-8.25 dBm at most on an older fixture (signoff/pending).

`make ruggedness` rates the input into a mismatched load in the same way:
for 1.2, 1.5 and 2:1 VSWR at eight phases at both fast corners it finds the
input at which the first collector reaches 1.6 V from drive staircases,
runs the 8 seeds at each row's worst corner and phase, and then runs the
enable bench's four mode changes into each load at its worst phase over the
nominal parts of both fast corners and the 8 seeds of fast_cold (the
phases either side on the seeds within 5 mV of the worst), and rates each
row as the largest 0.1 dB step that every run holds within 1.6 V less its
allowance. Its run of commit f5d4143 is on the extracted core without
E1's coupling to Lc1, and was not repeated with it. In that run every row is
set by the output collector at fast_cold on seed 1 at 225 degrees: the
staircases cross at -9.82, -11.37 and -13.07 dBm into 1.2, 1.5 and 2:1
(-8.46 dBm into 50 ohm, from compress), which less their allowances rate
-10.2, -11.7 and -13.4 dBm, and the burst restart lowers the ratings to
-10.7, -12.0 and -13.6 dBm (-11.1, -12.5 and -14.0 dBm in the run of commit
85de330; C3 at 1.5826, 1.5865 and 1.5844 V, and 1.5870, 1.5910 and
1.5888 V at the step above). A staircase at fast_hot into 1.5:1 at
180 degrees stalled on a timestep with the raised gmin as well, and ran
with the enable bench's 1 Gohm shunt added to its retry
(doc/notes/mode-change-timestep.md). The run took 25.9 minutes and 160.4
CPU-minutes with RUGGED_JOBS=7. The plan's target of every collector within
1.6 V into 2:1 at the fast corners' 1-dB drive is missed: into 2:1 the
staircase crossing lies 2.41 dB below fast_cold's 1-dB input
(signoff/pending).

The datasheet also gives what a PA's user needs past the rows. `make
large-signal` drives each corner's extracted core from 20 dB below its 1-dB
input to 6 dB past it (run of commit e0789cb on the decks of the clean-clone
CI run of commit ab7d372, whose design is that of e0789cb, before E1's
longer link and the mirrors' well tie; it was not run on this core). No corner
saturates there: the largest output reached is 9.07 dBm at slow_hot to
12.08 dBm at fast_hot, with PAE still rising to 10.8 to 15.7 %. At the 1-dB
input the output stage's collector efficiency is 11.5 to 16.6 %, AM-PM is
0.21 to 3.65 degrees, and the second and third harmonics at RFOUT are -20.5
to -33.3 dBc and -41.5 to -43.6 dBc. At the input rating of -10.0 dBm AM-PM
is at most 4.23 degrees (fast_cold). The staircase puts C3 at 1.6 V at
-8.34 dBm at fast_cold, 1.66 dB above the rating, and C2 at -5.61 dBm at
fast_hot. The model's AM-AM records lie on the transistor curves up to the
1-dB point (datasheet section 6.1). The table of gain against supply comes
from `make supply-sweep` of commit f5d4143 on the current core, with its
second point at 1.15 V, because ngspice finds no operating point at 1.14 V
by any stepping while a supply ramp to 1.14 V settles between its
neighbours (doc/notes/supply-sweep-operating-point.md).

Each mirror closes its diode connection through its PMOS series switch and
an rppd in series with it: the reference units' collectors sit on the IREF
pin, and the loop runs from the pin to the bias node that feeds every
ballast, so it carries only base current and drops under 2 mV. sparam
prints each IREF pin's voltage and its distance below the VCC pin, and the
project's row iref_headroom holds the least of them at the datasheet's
0.15 V of compliance, 0.173 V at slow_cold. The loop sits in the mirror, so
the mirror bench sweeps each IREF pin's impedance from 10 MHz to 200 GHz,
driven from the fixture's mirrors and from the least capacitive kit mirror
that keeps 0.15 V of compliance (tables/source_mos.md), each trimmed to its
rated current. The project's row mirror_peaking holds the worst pin's peak
over its minimum from 10 MHz to 1 GHz within 1.2 with both sources, and
mirror_peaking_mismatch holds it over the 8 seeds at fast_hot and
slow_cold, the two ends of the loop's range. With the references
proportional to absolute temperature the pins' 1/gm no longer rises with
temperature while a switch's resistance does, so part of each loop is a
nearly flat rppd: 13, 13 and 63 fingers of switch (10 um at L = 0.13 um for
stages 1 and 2, 12 um at L = 0.2 um for stage 3), each with its NWell tied
to its source, with 16.7, 16.7 and 15.4 ohm of rppd, and bias bypasses of
22, 10 and 30 pF (doc/notes/mirror-reference-law.md,
doc/notes/mirror-seed-spread.md). With the well at VCC the switch's
threshold rose at fast_hot, where the pin sits lowest, and the seeds' spread
of the pins' impedance then put 5 of 8 seeds above 1.2 at fast_hot. On the
extracted core of commit 99ac404 (`signoff sim signoff/clevra.toml mirror`)
the nominal parts peak at 1.1655 at most (IREF3, fast_hot) and 1.1541 at
slow_cold, and the seeds at 1.1923 and 1.1729, so IREF3 misses the plan's
0.05 of margin at both ends while IREF1 and IREF2 keep 0.09
(doc/attempts/mirror-seeds.md). Stage 3's switch is long because its
leakage sets the overvoltage rating: in power-down an IREF pin takes 1 uA
at 26 mV above VCC at fast_hot (row iref_overvoltage, 0.0249 V on its worst
seed, the same runs), so the datasheet rates the pins at VCC + 0.02 V and
asks for VCC before the references. The switches' off-leakage sets the
power-down current, 1.387 uA at fast_hot, which meets the specification's
2 uA and misses the plan's 0.5 uA (signoff/pending).

In the same CI run, signoff/clevra_core.toml ended in SIGNOFF PASS: no DRC
error, an LVS match, a LEF that covers the core, and S21 at 27 GHz of 16.03
to 18.54 dB on Magic's extracted core with every switch finger, equal to
the s21_27g row at every corner. Four faults are planted, each a patch
under tests/faults that the sign-off applies to a copy and, for the circuit
faults, remakes the GDS and the merged netlist from. Every one is caught.

| Fault | Row that catches it | Runs | Figure with the fault |
|---|---|---|---|
| stage 3 series switch drawn as an NMOS | s21_27g | 5 sparam | S21 -7.66 to -4.86 dB at every corner |
| stage 2 feedback resistor drawn ten times as wide (110 ohm) | s21_27g | 5 sparam | S21 8.59 to 10.73 dB, below 10 dB at four corners |
| stage 2 bias bypass drawn at ten times its value | function | 5 burst | burst gain -12.50 and -12.28 dB at slow_cold and fast_cold, 10.10 dB at typical |
| one stage 3 emitter strap short of the E3 bar | LVS, in signoff/clevra_core.toml | none | port E3 lacks one emitter |

Each circuit fault is caught by the row of least CPU time that catches it.
The NMOS switch leaves stage 3 unbiased and its IREF3 pin at VCC, beyond the
reference's compliance, so the fixture leaves that pin untrimmed and
unjudged (the macro's fault, not the tile's), and the five AC runs of
s21_27g show the lost gain. The feedback resistor moves only the
small-signal gain, and the same five AC runs catch it. The bypass holds the
second stage unbiased long after the enable, so the burst that the function
row reads 50 ns after it loses its gain at the cold corners
(doc/notes/bypass-fault-catch.md). The wakeup row would catch it too, but
only with five runs of 80 ns at 4 ps, and wakeup_gated, with one run at
slow_cold, gives it no value, which signoff does not count as a catch. The
feedback fault moves the model's fitted gain from 18.45 dB to 10.32 dB at
typical (signoff sim of the model bench on a patched copy of commit
d76100b).

## 4. Layout

The core clevra_core is 581.0 by 436.5 um (0.254 mm2). The scripts in
layout/ draw it with gdstk from the kit's npn13G2 cell and the kit's PCells,
and `make layout` writes build/layout/clevra_core.gds. The RF path runs left
to right along the top edge, where the coils and lines attach, each between
two pins that sit side by side: C1 beside VD1 and M1, C2 beside VD2 and M2,
2 um apart. Each driver's supply filter lies beneath its VD pin, 5 pF of
undamped cap_cmim under the pin and 5 pF damped by 3.2 ohm, fed from VCC
through its own rppd drop, so that each driver choke's cold end lands on an
RF ground beside its collector and no strap inside the core joins the two
drivers' supplies. The stage 2 base feed is fed from its left end, next to
M1, and each driver's collector bus runs past its end to its port. The bias
bypasses of stages 1 and 3 (three and four cap_cmim of 7.4 pF) lie in a row
below the RF band, and the decoupling block and the output choke's drop
resistor fill the bottom half. The output stage is two mirrored rows of 18 units
with 2 references each at their centre, sharing one centre-fed base feed,
each row with its own emitter bar and collector bus. The picture below comes
from `make layout-picture` (layout/picture.py, KLayout).

![clevra_core layout](doc/clevra_core_layout.png)

Every port of clevra_core is a TopMetal2 pad on the core's edge, with a pin
shape (134/2) over the pad and the port's label (134/25) inside it, and a
prBoundary rectangle (189/4) is the core's outline, so that the tile's
place-and-route can take the GDS. E1 to E3 have a pin on every emitter arm
and strap that reaches the top edge, because the wiring estimates below take
the return up all of them in parallel. Every pin that the tile must join
(E1 to E3, GND and VCC) keeps the kit's TopMetal2 minimum space of 2.0 um
from every element's pins, its route along the edge and wherever a coil's
winding can sit, which a winding is taken to cover for its outer size from
either end of its pin pair: E1 is one arm right of INL (84.3 to 93.0 um),
E2 three arms between M1 and Lc2's winding, the last ending at 255.4 um, and
E3 the left end strap (309.5 to 323.5 um) and a centre strap beside C3
(367.0 to 381.0 um) that joins both stage 3 bars near the references. `make
layout` prints each such pin with the route of its link and fails on one
closer to an element than that space (doc/notes/ground-link-pins.md,
doc/notes/ground-link-routes.md). The VCC pin covers the comb bar under the
comb's first arm, where the estimate of the VCC feed begins.

The scripts are split as spice/ is, one block a file, as listed below. `make
layout` runs layout/clevra_core.py, and `make pc-floorplan` runs
layout/pc_floorplan.py, which the tests also run and hold to the decks.

| File | Contents |
|---|---|
| clevra_core.py | the top, which makes the kit cells, places the blocks, writes the GDS and prints the reports |
| clevra_stage1.py, clevra_stage2.py, clevra_stage3.py | each stage's array and bias block, and the in-band bias bypass of stage 2 |
| arrays.py | the emitter bar and the array that stages 1 and 2 share |
| unit_cells.py | the unit and reference cells of every stage |
| bias.py | the power-down switches, bias and IREF lines and bias pins of every stage |
| supply.py | the decoupling, each driver's supply filter beside its VD pin, the drop resistor at VO, the bias bypass row and the ground rails |
| rf_ports.py | the input network, feedback, collector damping and output network |
| floorplan.py | device sizes and the floorplan |
| drawing.py | layers, rules and the drawing helpers (Sheet, Device, make_pcell) |
| estimates.py | the wiring estimates and current densities |
| pc_floorplan.py | the floorplan of clevra_pc from the drawn blocks: its wiring estimates, wire loads and current densities |
| pcells.py | one kit PCell, made in its own klayout process |

`make lef` writes the LEF abstract build/lef/clevra_core.lef from the GDS
with Magic and the kit's technology (layout/lef.tcl). It has CLASS BLOCK,
the prBoundary's size, each pin on its pin shape with its direction and use,
and one obstruction a metal over the rest, and signoff/clevra_core.toml
lists it, so that signoff's lef check judges it. The datasheet's section 2.1
gives every pin shape's layer, centre and size, written from the GDS by
`make datasheet`.

A change to the scripts that must leave the drawing as it is can be checked
with a KLayout XOR of the GDS before and after it, `strmxor before.gds
build/layout/clevra_core.gds`, which prints "No differences found". The
split of the one script of commit c65f5cf into these files was checked so,
before the pin shapes were added: the XOR of the GDS of c65f5cf and that of
the split printed "No differences found", and the two printed reports were
identical. With the pins added, `strmxor -l` lists differences on 134/2 (24
shapes) and 189/4 (one) only.

The wiring estimates that clevra_pa carries at the core's ports are printed
by `make layout` and listed below, as the drawing of commit 525f96e gives them
(typical sheet and via resistance, Grover's inductance), with E1's return as
the drawing of commit e94ae08 gives it. Each emitter return also carries
the link that a tile draws from its pin to its TopMetal2 ground. E2 and E3
open into wide channels that hold a ground 10 um out, a strap at the pin's
width (E2 0.87 pH and 3.7 mohm, E3 1.12 pH and 3.9 mohm). E1 lies in a
9.7 um channel between INL and Lc1's winding, so its link runs 43.1 um out
at that width to pass the winding (21.66 pH and 48.9 mohm).

| Path | Length (um) | Width (um) | R (mohm) | L (pH) |
|---|---|---|---|---|
| E1 return, bar to pin | 23.0 | 45.6 | 60.8 | 6.45 |
| C1, stage 1 collector bus, fed past its end | 68.0 | 10.0 | 587.5 | 15.73 |
| INL, stage 1 base feed | 59.7 | 3.0 | 385.3 | 21.68 |
| E2 return, bar to pin | 23.0 | 94.8 | 28.6 | 2.21 |
| C2, stage 2 collector bus, fed past its end | 110.1 | 10.0 | 364.5 | 27.34 |
| M1, stage 2 base feed, fed at its left end | 149.4 | 4.0 | 315.6 | 47.98 |
| E3 return, end and centre straps | 111.9 | 14.0 | 23.2 | 11.28 |
| C3, stage 3 collector buses | 70.6 | 11.0 | 119.5 | 13.52 |
| M2, stage 3 base feed, centre fed from the left | 176.8 | 5.9 | 378.7 | 74.91 |
| VD1 and VD2, each pin to its bypass | 13.6 | 8.0 | 87.5 | 4.58 |

E1's link and the arm that brings its return up to the pin run beside Lc1's
winding, and `make layout` prints their mutual inductance after the route
report. It is Neumann's integral over the drawn TopMetal2 strips, each
drawn in the direction of its current and spread over 16 filaments across
its width, with Grover's closed form for parallel filaments and none
between perpendicular ones (layout/routes.py). The winding is the square
that the route rules take, on the side of C1 and VD1 that bounds E1's
channel, wound as tables/coils.md gives it. It leaves C1 away from the edge
and turns toward E1, the sense of a single turn from C1 round the square
to VD1, and its inner end crosses under the turns to VD1. Its sides nearest
E1 then carry Lc1's current toward the edge while E1's flows out, so the
mutual inductance is negative, -10.51 pH from the link and -1.65 pH from
the arm, -12.16 pH in all (make layout of commit 78c7f87), or k = -0.181
against le1 (28.1 pH) and Lc1 (160 pH). A winding of the other sense
reverses the sign, so the datasheet asks for this one.

clevra_pa carries the coupling as me1 = -12.2 pH in Xlc1, a
clevra_coil_coupled that holds le1 beside Lc1's winding. It couples the two
by current copies, not by a K element, because ngspice loads a K element's
coupling into an operating point with the integration coefficient of the
last transient, which put about 24 ohm between the two inductors at the
start of the enable bench's second run (doc/notes/e1-link-coupling.md). In
`signoff sim` runs of commit 78c7f87 on the extracted core the coupling
takes 0.52 to 0.77 dB off S21 at 27 GHz over the corners and raises each
1-dB input by 0.56 to 0.76 dB, while OP1dB moves by 0.05 dB at most. The
drive window loses 0.5 to 0.7 dB (1.47 dB nominal and 1.37 dB on seed 2 at
slow_hot), C1 peaks 13 to 20 mV higher at the 1-dB input, and across the
enable bench's mode changes at fast_cold C3's highest falls by 28 to 29 mV
on the nominal part and seeds 1 and 2 (1.5322 V on seed 1, 1.5612 V
before).

The coils and lines outside the core add the least route between their
pins, which `make layout` prints beside each element's value (datasheet
section 9): 2.0 um, 0.27 pH and 4.4 mohm for each driver choke and series
coil, and 81.5 um, 57.82 pH and 179.3 mohm from C3 to VO, all carried in
series with the winding in spice/clevra_pa.sp. The VCC straps from the pin
to the two driver supply resistors (391.3 and 396.4 um, 0.294 and 0.299 ohm,
277 and 282 pH) lie in series with each resistor, before its bypass, and
are in no deck (doc/notes/external-routes.md).

The extraction has no resistance, so the script also prints each output
unit's emitter offset from the drawn bars' resistance at slow_hot, at the
0.848 mA a unit that slow_hot's reference current now gives. On the same
drawing the worst is -0.505 mV (the first unit of the upper row), about
1.6 % of its current, just above the plan's 0.5 mV (signoff/pending,
doc/notes/stage3-offset-ptat-current.md). The VCC feed to the drop resistor (0.386 ohm on the
drawing of commit 57d7f53, whose bypass row lengthens it) and the strap from
the resistor to VO (0.170 ohm) carry only the output stage's
current, so clevra_pa carries them as one series resistance, rvo, between
VO and the output choke, and `make layout` marks both as carried. The other
bias and supply lines that it prints carry bias or gate current only and
are not simulated.

The script also prints every drawn DC path with its current at the rated
input or the fast corners' 1-dB input, whichever is higher, its width or
cut count and its ratio to the kit's current density (SG13G2 Process
Specification, section 2.15), and `make layout` fails above a ratio of 1.
The stage currents are the chokes' currents from compress at fast_cold's
crossings and at fast_hot's 1-dB inputs, the largest over the nominal runs
and the 8 seeds of both fast corners (signoff sim compress of commit
f649374, whose decks are the sign-off's), typed into layout/estimates.py.
The reference paths carry the IREF pins' current at 85 C, 1.193 times its
rating. The worst paths are the reference units' 0.9 um Metal1 collector
links and stage 3's 0.9 um Metal3 reference lane, at 0.994 of the limit,
and the kit cell's collector contacts of a stage 2 unit carry 0.907 of it
with 16.3 mA in the stage.

## 5. Power-combined variant clevra_pc

clevra_pc is a second macro beside clevra_pa, for about 3 dB more output
power at the same collector limit. It doubles both drivers and drives two
copies of clevra_pa's output stage, whose outputs are combined in phase at
RFOUT. Each array keeps clevra_pa's load line, its own mirror, switches,
reference pin, 6 ohm drop and VO, and its branch line ends in its own DC
block, so that each array's only DC path is its own choke and drop. Riso,
22 ohm in series with a 2 pF cap_cmim between the two collector ports,
damps the arrays' odd mode, which neither RFOUT nor mu can see. The
variant is a schematic with estimated wire loads. Its core is not drawn
yet, and its rows are the project's own (signoff/clevra_pc.toml), not the
specification's.

### 5.1 Block diagram

```
                                   VD                       VD                     VOA                             VOB
                                    |                        |                      |                               |
                                   Lc1                      Lc2                   Lc3A                            Lc3B
                                    |                        |                      |                               |
RFIN -- TLin --INL--+--Q1 x12--C1--Ls1--M1--+--Q2 x24--C2--Ls2--+--M2A--Q3A x36--C3A-- TLA (30.4 ohm, 82 deg) --OUTA--CbA--+
                    |                       |                   |                    |                                      |
                  BIAS1                   BIAS2                 |                Riso + Ciso                                +-- RFOUT
                IREF1 PD                IREF2 PD                |                    |                                      |
                                                                +--M2B--Q3B x36--C3B-- TLB (30.4 ohm, 82 deg) --OUTB--CbB--+
                                                                     BIAS3A, BIAS3B (IREF3A, IREF3B, PD)                Cout
```

### 5.2 Pins

The macro clevra_pc has the pins below, in this order.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked inside, 2 kohm to GND |
| RFOUT | RF output | 50 ohm, DC-blocked inside, 2 kohm to GND |
| VCC | supply | 1.08 to 1.32 V |
| GND | ground | emitters, substrate, RF ground |
| IREF1, IREF2 | current input | 3.0 mA each into the pin when enabled |
| IREF3A, IREF3B | current input | 3.0 mA each, one for each output array |
| PD | CMOS input | high (VCC) powers down, low enables |

### 5.3 Results

The table below gives every row of signoff/clevra_pc.toml from the
clean-clone CI run of commit bb21612 (section 6), with the tile's
references proportional to absolute temperature, on the schematic of
clevra_pc with the wiring's series R and L at its core's ports and the
shunt wire loads of its floorplan (layout/pc_floorplan.py). Each row runs
at typical and at the corners where it is worst, with its reason in the
configuration, and the rows over mismatch use the 8 fixed seeds of slow_hot
for OP1dB and of fast_cold for the collectors and the mode changes. These
are the project's own rows and limits, not the specification's. The worst
figure is the one nearest its limit, with the corner or sample where it
fell, and the margin before is that of commit 1737ab4, from its clean-clone
CI run on this machine. Both rows that stood open before are now met.
clevra_pc's output arrays are clevra_stage3 blocks, so they took clevra_pa's
mirror fix, each switch's well on its source, and clevra_pc's pins peak at
1.174 at most at fast_hot against 1.2056. The arrays' own loop for clevra_pc's decoupling
(design review AR32) waits for the drawn variant. The drivers' series
switches now have their wells on their sources as well, with their loop
rppds re-centred at 14.6 and 15.1 um, and the row mirror_peaking_mismatch
holds clevra_pc's four pins over 8 seeds at fast_hot and slow_cold
(doc/notes/pc-driver-well-tie.md). The mirror bench runs the open set of
sources at 1 % of their current rather than off, because with none their
nodes hung on picoamperes of leakage and some seeds' operating points of
both macros fell to the transient fallback. The slow corners'
shorter compress staircase no longer runs the drive at which seed 5, and
then seed 3, of slow_hot stopped on a timestep, so op1db_mismatch has a
value on every seed (doc/notes/pc-transient-step.md).

| Row | Limit | Typical | Worst (where) | Margin | Margin before | Status |
|---|---|---|---|---|---|---|
| s21_27g | >= 10 dB | 20.73 dB | 18.3 dB (slow_hot) | 8.298 dB | 8.298 dB | met |
| s21_band | >= 7 dB | 19.99 dB | 17.4 dB (slow_hot) | 10.4 dB | 10.4 dB | met |
| s11_band | <= -7 dB | -18.17 dB | -15.72 dB (slow_hot) | 8.716 dB | 8.716 dB | met |
| s22_band | <= -5 dB | -10.19 dB | -9.937 dB (fast_hot) | 4.937 dB | 4.938 dB | met |
| mu | >= 1 | 1.052 | 1.048 (slow_cold) | 0.04821 | 0.04821 | met |
| iref_headroom | >= 0.15 V | 0.334 V | 0.173 V (slow_cold) | 0.02297 V | 0.02301 V | met |
| mirror_peaking | <= 1.2 | 1.108 | 1.18 (slow_cold) | 0.02021 | -0.00559 | met |
| op1db | >= 7 dBm | 10.72 dBm | 8.82 dBm (slow_cold) | 1.82 dBm | 1.823 dBm | met |
| vce3a_peak | <= 1.6 V | 1.342 V | 1.523 V (fast_cold) | 0.07697 V | 0.07669 V | met |
| vce3b_peak | <= 1.6 V | 1.339 V | 1.519 V (fast_cold) | 0.08065 V | 0.08036 V | met |
| vce1_peak | <= 1.6 V | 1.14 V | 1.284 V (fast_cold) | 0.3155 V | 0.3154 V | met |
| vce2_peak | <= 1.6 V | 1.271 V | 1.446 V (fast_cold) | 0.1544 V | 0.1541 V | met |
| op1db_mismatch | >= 7 dBm | held at slow_hot | 8.817 dBm (slow_hot, sample 1) | 1.817 dBm | 1.82 dBm on 7 seeds, no value on seed 5 | met |
| vce3a_peak_mismatch | <= 1.6 V | held at fast_cold | 1.522 V (fast_cold, sample 5) | 0.07753 V | 0.07713 V | met |
| vce3b_peak_mismatch | <= 1.6 V | held at fast_cold | 1.52 V (fast_cold, sample 5) | 0.07968 V | 0.07935 V | met |
| vce1_peak_mismatch | <= 1.6 V | held at fast_cold | 1.292 V (fast_cold, sample 1) | 0.3079 V | 0.3078 V | met |
| vce2_peak_mismatch | <= 1.6 V | held at fast_cold | 1.453 V (fast_cold, sample 4) | 0.1471 V | 0.1467 V | met |
| wakeup | <= 50 ns | 14.15 ns | 19.7 ns (slow_cold) | 30.3 ns | 30.26 ns | met |
| function | >= 10 dB | 20.72 dB | 18.31 dB (slow_hot) | 8.305 dB | 8.305 dB | met |
| pd_current | <= 2 uA | 0.02605 uA | 1.884 uA (fast_hot) | 0.1161 uA | 0.1162 uA | met |
| quiescent | <= 115 mW | 112 mW | 112 mW (typical) | 3.016 mW | 3.016 mW | met |
| enable_peak | <= 1.6 V | 1.333 V | 1.572 V (fast_cold) | 0.0281 V | 0.0279 V | met |
| enable_peak_mismatch | <= 1.6 V | held at fast_cold | 1.578 V (fast_cold, sample 6) | 0.02197 V | 0.02179 V | met |
| startup | <= 1 mV | 0.0007405 mV | 0.002883 mV (fast_hot) | 0.9971 mV | 0.9971 mV | met |
| odd_ring | <= 0.06 mV | 0.02634 mV | 0.02691 mV (fast_hot) | 0.03309 mV | 0.03249 mV | met |
| odd_startup | <= 1 mV | 1.064e-07 mV | 7.952e-07 mV (fast_hot) | 1 mV | 1 mV | met |
| model_gain | <= 0.5 dB | 0.0424 dB | 0.0424 dB (typical) | 0.4576 dB | 0.4577 dB | met |

OP1dB is least at slow_cold, 8.82 dBm nominal, against 9.02 dBm at
slow_hot, where it is at least 8.82 dBm over its 8 seeds (seed 1), and
10.72 dBm at typical. Each array's collector peaks at 1.523 V at fast_cold
and at up to 1.523 V over its seeds. The two arrays' peaks differ as
compress prints them (array_balance_mv, datasheet section 12.5), which no
row judges. The quiescent power is 112.0 mW at typical. The
specification's row of 60 mW applies to clevra_pa only, because the two
output arrays alone take about 65 mW. The figures of the rest of this
section come from the runs that they name.

clevra_pc is rated at -10.1 dBm into 50 ohm, from its own allowance and its
own runs of the enable bench, on its schematic with estimated wire loads.
The allowance is 20.6 mV, clevra_pc's own (clevra_pa's 14.3 mV is not
used). Its parts are the largest step error of `make allowance MACRO=pc` of
commit f5d4143 (6.87 mV, C2 at fast_hot, whose crossing of -1.81 dBm lies
5.5 dB above fast_cold's), its largest thermal lag (5.39 mV, C3A at
fast_cold) and, from the run before it, the
regulator's 0.2 ohm times the supply current's 41.7 mA rise to the least
compress crossing, C3A at -7.42 dBm on seed 6 of fast_cold (8.34 mV, and
8.10 mV on the nominal part). Every collector must therefore stay within
1.5794 V. The enable bench restarts clevra_pc's burst 0.15 ns after its
end, the gap that lifted the restart most in `make burst-gap MACRO=pc`
(doc/clevra_pc_burst_gap.md, C3A at 1.5666 V at fast_cold), and its PD
command comes 6 ns after the restart, because its first driver settles more
slowly (note clevra_pc's first driver after a burst restart). At -10.1 dBm
the worst run is the PD command on seed 6 of fast_cold, with C3A at
1.5782 V, and 1.5780 V in the CI run of commit bb21612 with the arrays'
switch wells on their sources, and at -10.0 dBm the same run put C3A at
1.5814 V, past the limit. These come from signoff sim of the enable bench at fast_cold over its
8 seeds at both drives (commit 3d20b70 at -10.1 dBm, and the 0.1 ns gap of
commit 715e2d7 at -10.0 dBm, whose restarts lie 5 to 12 mV under the PD
command's peaks), and at fast_hot, nominal, 1.4501 and 1.4536 V. The row
enable_peak_mismatch holds the 8 seeds at fast_cold at the rating. The
least compress crossing less the allowance (0.74 dB at C3A's 27.7 mV/dB)
gives -8.2 dBm, which does not bind.

The odd mode of the two arrays is held on the startup bench. C3A and C3B
are released 20 mV apart from the biased operating point, and the ring of
their difference above 20 GHz 0.3 ns later must stay within 0.06 mV. It is
0.026 and 0.027 mV at typical and fast_hot, and with Riso drawn open (the
planted fault tests/faults/pc_riso_open.patch) it was 0.145 to 0.256 mV at
every corner on the wire loads of the first cut and 0.093 and 0.097 mV at
typical and fast_hot in the CI run of commit 55bbe04, which fails the row, while sparam at typical moves by less than 0.03 dB and the quiet
output at power-up by less than 0.1 nV. Without that row every nominal row
would pass with Riso open.

`make pc-corners` runs every nominal row at all five corners, and its record
is doc/clevra_pc_corners.md, which marks the quiescent power at both fast
corners (126.6 and 126.9 mW) as past 115 mW, a limit that the row holds at
typical only. `make pc-one-reference` runs the enable bench at fast_cold
with IREF3B at its rated 3.0 mA, at half and at zero, and its record is
doc/clevra_pc_one_reference.md (commit 0510667, schematic with estimated
wire loads). With IREF3B at half, array A keeps its own drop (0.181 V
rated, 0.185 V) and its settled collector rises 7.9 mV. Its highest peak is
1.5817 V after the burst restart, within 1.6 V but 2.2 mV past the rating's
limit of 1.5795 V. With IREF3B at zero, array A's collector falls 51 mV and
C2 is the highest collector, 1.524 V. The input rating therefore holds with
both array references at their rated 3.0 mA. Riso's current is found from
the voltage between the collector ports across Riso and Ciso at their drawn
22 ohm and 2 pF. It peaks at 0.28 mA with both references rated, at
11.5 mA with IREF3B at half (across the enable) and at 22.3 mA with it off
(across the modes run), where it carries 12.5 mA RMS and dissipates
3.46 mW settled and up to 5.21 mW over a nanosecond. The floorplan judges
Riso at 20 mA peak (layout/pc_floorplan.py), and at 22.3 mA its contacts'
ratio of 0.758 becomes 0.844, within the kit's density.

The variant is not drawn, and what is open is listed in signoff/pending.
The plan's drawing, clevra_pa's output stage placed twice and mirrored
about Riso, cannot keep Riso's branch short with every pin on the core's
edge. With 50 pH in series with Riso the startup bench's odd ring at
typical doubles, to 0.052 mV with a ring of Q 64 at 148 GHz, and with
150 pH it reaches 0.077 mV, past the row's 0.06 mV (signoff sim on copies
of spice/clevra_pc_core.sp, commit 56eac34). The one placement that keeps
the branch short, the arrays stacked across their rows, turns array B's
pins to the opposite edge, so the core would have to be as thin as the
stack (doc/notes/pc-core-floorplan.md). The core, its configuration of
kind analog, its LEF and the read-back of its views therefore wait for a
change to the plan (clevra_pc_core), and `make pc-layout` fails with that
reason. Its floorplan estimate still joins each series coil to pins that
it cannot span: layout/pc_floorplan.py prints Ls1 (20 pH) between pins
150.3 um apart, a route of 124.6 pH, and Ls2 (10 pH) between pins 155.5 um
apart, 129.9 pH, and it has no VD pin beside either driver's collector.
With the two series routes carried in a copy of spice/clevra_pc.sp, S21 at
27 GHz falls from 20.72 to 12.81 dB at typical and the passband peak moves
from 24.4 to 18.1 GHz (signoff sim sparam of commit 77f3ba0, schematic with
estimated wire loads), so its networks wait for its drawing
(series_coil_spans), and at typical S21 peaks at 24.4 GHz, outside the
25.5 to 28.5 GHz that clevra_pa's row s21_peak holds (pc_s21_peak). The mirror bench on clevra_pc's four pins holds the
drivers' pins within 1.180 since each driver's loop took a wide switch and
an rppd (doc/notes/pc-mirror-damping.md), which raised pd_current at
fast_hot to 1.884 uA, but the output arrays' pins peak at 1.2056 at
fast_hot, so the row mirror_peaking is pending. The ratings into mismatched
loads come from `make ruggedness MACRO=pc RUGGED_NOMINAL=1`, nominal parts
only (doc/clevra_pc_ruggedness.md, the design of commit cb47b11, 89
CPU-minutes, 32.5 minutes on 3 jobs beside other runs). Across
the mode changes the nominal parts rate 1.2:1 at -11.4 dBm, 1.5:1 at
-12.9 dBm and 2:1 at -14.2 dBm, each set by the PD command at fast_cold and
225 degrees. The seeds were not run, so these are not yet ratings
(pc_ratings).

The Verilog-A model is fitted to clevra_pc by clevra_pa's model bench,
which the corner parameter combined points at clevra_pc's netlist and pins,
and its row model_gain holds the gain error at 27 GHz to 0.5 dB at every
corner. In the CI run of the table above the error was 0.042 dB at most
(typical), and the fitted gain 20.65 dB at typical (datasheet section 7.1,
from a signoff sim of commit 2d1873f). The five runs took 58 to 95
CPU-seconds each in that signoff sim, and were kept as clevra_pa's, because
their time is set by the decks' fixed steps (1 ps and 4 ps) and by the
wake-up run's 44 ns after the enable, which must hold five of the slowest
fitted time constants (7.85 ns at slow_cold) before the settled reference.

## 6. Building and checking

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the Python environment, draws the core, runs every bench of clevra_pa (signoff/clevra.toml, on the extracted core) and of clevra_pc (signoff/clevra_pc.toml, on its schematic) once at the typical corner, nominal, no mismatch, BENCH_JOBS benches at a time (by default one a core), and prints the summary and row lines that `signoff sim` gives for each; it then exits non-zero, naming each bench whose `signoff sim` exited non-zero, which it does on a bench that gave no value and on a missed binding row, while a missed stretch row (pae, op1db_stretch) is printed and gates nothing |
| `make check` | draws the core, writes its merged netlist and its LEF, checks its views (`make views`), compiles the model, then runs `signoff run` on each configuration in signoff/, side by side, with clevra.toml and clevra_pc.toml on half of the cores each and clevra_core.toml on one core beside them (CHECK_SHARES), and the tests beside them with their own drawing in build/check/layout, and prints each run's CPU and wall minutes (`/usr/bin/time`), the tests' log, signoff/pending and each configuration's log in turn once all have ended |
| `make layout` | draws the core into build/layout/clevra_core.gds and prints the wiring estimates |
| `make pc-floorplan` | prints clevra_pc's floorplan estimates and current densities (layout/pc_floorplan.py), which spice/clevra_pc.sp and spice/clevra_pc_core.sp carry, and fails on a ratio above 1 |
| `make layout-picture` | writes doc/clevra_core_layout.png from the GDS |
| `make lef` | writes the LEF abstract build/lef/clevra_core.lef from the GDS with Magic (layout/lef.tcl, which gives each pin the direction and use of its row in layout/clevra_core.pins) |
| `make pc-lef` | writes clevra_pc_core's LEF abstract build/lef/clevra_pc_core.lef in the same way from build/layout/clevra_pc_core.gds of `make pc-layout`, with the pins of layout/clevra_pc_core.pins |
| `make views` | writes clevra_core's timing-free Liberty view, its Verilog black box and a netlist of one instance into build/views/ from layout/clevra_core.pins, links the netlist against the black box with Yosys, and has OpenROAD read the kit's technology LEF, the core's LEF and Liberty view, link the netlist and place the core fixed in a floorplan; any warning or error, or a pin read otherwise than its row gives, fails it |
| `make pc-views` | does the same for clevra_pc_core from the LEF of `make pc-lef`, and fails while build/lef/clevra_pc_core.lef does not exist |
| `make extract` | writes Magic's extracted netlist build/extracted/clevra_core.spice with `signoff extract`, and build/extracted/clevra_core_merged.spice, the same netlist with each switch's fingers as one device (layout/fingers.py), which signoff/clevra.toml simulates |
| `make model` | compiles model/clevra_pa.va with OpenVAF into build/model/clevra_pa.osdi |
| `make datasheet` | after `make check` and `make supply-sweep`, writes the datasheet's plots and tables from the sign-off run in build/signoff/clevra, with the model records, and the core pin table and each external element's pins and route from the GDS |
| `make model-records` | runs the fitted model of each corner over the long AM-AM and wake-up records into build/records/ |
| `make touchstone` | writes one Touchstone file a corner into build/touchstone/ from the same run |
| `make ruggedness` | not in CI: on the extracted core at fast_hot and fast_cold, finds the largest available input at which every collector stays within 1.6 V into 50 ohm and into 1.2, 1.5 and 2:1 VSWR at eight phases, from short drive staircases that bracket each crossing, refines each VSWR's worst phase at its corner by 22.5 and then 11.25 degrees either side of the worst so far, so that it is known to within 11.25 degrees, then runs the 8 seeds at each VSWR's worst corner and refined phase, with compress's own seeds for 50 ohm, then runs the enable bench's four mode changes into each VSWR at its refined phase over the nominal parts of both fast corners and the 8 seeds of fast_cold (and 11.25 degrees either side on the seeds within 5 mV of the worst), with the bench's own load set to the VSWR and phase, rates each VSWR as the largest 0.1 dB step that every run holds within 1.6 V less its allowance, records each run and each VSWR's rating with the phase and limit of the run that sets it (ratings.csv, which `make sigma` reads) in build/ruggedness/, and rewrites the datasheet's rating and ruggedness tables; RUGGED_JOBS (default the cores less two) sets how many runs go at once; `MACRO=pc` rates clevra_pc on its schematic with its own allowance (after `make allowance MACRO=pc`) into build/ruggedness_pc/ and doc/clevra_pc_ruggedness.md, `RUGGED_NOMINAL=1` runs the nominal parts only, and RUGGED_CORNERS and RUGGED_VSWRS limit a run to some fast corners and VSWRs, whose tables rate no load and go into build/ruggedness/ruggedness.md only |
| `make sigma` | not in CI: runs the mirror bench over SIGMA_SAMPLES seeds (32) at fast_hot, slow_cold and slow_hot, and the enable bench over the same seeds at fast_cold at the 50 ohm rating and, for clevra_pa, into 1.2, 1.5 and 2:1 at the phase and rating that make ruggedness's ratings.csv gives each (after `make ruggedness`; SIGMA_VSWRS chooses the loads), and writes each IREF pin's peak ratio, the worse of its two sources, and the highest collector across the mode changes, as mean, sample standard deviation, mean plus three standard deviations and worst seed, against 1.2, 1.6 V less the datasheet's allowance, and 1.6 V less each VSWR row's allowance, into doc/three_sigma.md; a rating that misses at 3 sigma runs again 0.1 dB lower until it holds, at most 5 steps, and a seed with no value fails the target by name with no record written; SIGMA_JOBS (default the cores less two) sets how many runs go at once; `MACRO=pc` records clevra_pc's four pins and 50 ohm rating on its schematic into doc/clevra_pc_three_sigma.md; about 560 CPU-minutes for clevra_pa and 300 for clevra_pc with no rating lowered, and 120 and 170 more for each step lowered (a mirror run took 0.7 and 1.3 CPU-minutes and an enable run at fast_cold 3.7 and 5.1, beside other runs, in the four-seed runs of the table of command times below); not yet run over 32 seeds |
| `make return-sensitivity` | not in CI: after `make check`, reruns the sparam and compress decks of the sign-off run at slow_hot with 5 and 10 pH more on each emitter return's link, one at a time, and the compress decks of the 8 slow_hot seeds with 5 pH more on E3, and rewrites the datasheet's return sensitivity block |
| `make ruggedness-tables` | rewrites the same tables from the records of a finished `make ruggedness`, with no run |
| `make allowance` | not in CI: on the extracted core at fast_hot and fast_cold, runs compress, then its staircase again at a 0.25 ps step and a drive held 81 ns at its crossing, one run at a time, and prints each collector's peaks at 1 ps and 0.25 ps at the two steps around the crossing, the held drive's settled peaks against the staircase's, the slope of the setting collector's peak, the regulator's term of the supply current's rise to the crossing, and the largest of each over the corners (mV, positive where the staircase reads low) with their sum, the rating's allowance, into build/allowance/allowance.csv; `MACRO=pc` measures clevra_pc from signoff/clevra_pc.toml into build/allowance_pc/ |
| `make large-signal` | not in CI: after `make check`, on each corner's extracted core from the sign-off run, drives one staircase at 27 GHz from 20 dB below the 1-dB input to 6 dB past it, records the steps in build/large_signal/, and rewrites the datasheet's section 6.1 with its two plots; LARGE_JOBS (default 5) sets how many corners go at once |
| `make pc-large-signal` | not in CI: runs clevra_pc's compress bench at all five corners on its schematic, then one drive staircase a corner from 20 dB below the 1-dB input to 6 dB past it, PC_LARGE_JOBS (default 2) at a time, and rewrites the large-signal block of datasheet section 12 and doc/clevra_pc_large_signal.png |
| `make supply-sweep` | not in CI: runs the sparam bench at typical on the extracted core at five supplies from 1.08 to 1.32 V into build/supply_sweep/, which `make datasheet` reads for its table of gain against supply |
| `make pc-one-reference` | not in CI: runs clevra_pc's enable bench at fast_cold with the tile's IREF3B source at its rated 3.0 mA, then at half and at zero, one run at a time, and writes both arrays' drops, settled collectors and peaks across the enable, the burst onset and the PD command, and Riso's peak and RMS current and dissipation, into build/one_reference/ and doc/clevra_pc_one_reference.md |
| `make pc-corners` | not in CI: runs every bench that a row of signoff/clevra_pc.toml reads at all five corners, nominal, PC_CORNER_JOBS (default 4) at a time, and writes each row's worst figure at each corner into doc/clevra_pc_corners.md |
| `make burst-gap` | not in CI: runs the enable bench at both fast corners, nominal, once for every gap from 0.1 to 2 ns between the burst's end and its restart, BURST_GAP_JOBS (default 2) at a time, and writes every collector's peak across the restart against the gap into doc/burst_gap.md; `MACRO=pc` runs clevra_pc into doc/clevra_pc_burst_gap.md |
| `make burst-gap-record` | rewrites doc/burst_gap.md from the runs of a finished `make burst-gap`, with no run |
| `make tables` | rebuilds the device tables in tables/ |

The project needs `signoff`, the sign-off tool that is installed on the
machine (`signoff help`), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF for the model,
Python 3.11, and a Python with the klayout module in PYTHON_EXE for the kit's
PCells. The Python packages are numpy, scipy, scikit-rf, matplotlib,
gdstk and pytest, installed into .venv by `make`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

CI (.ci/run) installs the system packages it uses and calls `make check`.
`make check` runs the three configurations side by side once the layout,
the merged netlist, the LEF, the views and the model are made, with
signoff/clevra.toml and signoff/clevra_pc.toml on half of the cores each
and signoff/clevra_core.toml on one core beside them, and the tests beside
them, each into its own log in build/check/, and prints each run's CPU and
wall minutes and then the logs in order once all have ended. Every
operating point bounds each gmin step at 400 iterations (itl2,
doc/notes/op-gmin-step-limit.md). CI was not run on 2 cores.

signoff/clevra.toml simulates the core as Magic extracts it, with one
change made by the build: layout/fingers.py writes each switch's drawn
fingers, which Magic gives as one PSP device a finger, as one device of the
summed width, areas and perimeters with ng the finger count, as the
schematic gives it, and the cell's `extracted` key names that netlist.
signoff checks it against the schematic and against Magic's capacitance on
every run, and every planted fault of clevra_pa builds it again.
signoff/clevra_core.toml keeps Magic's own netlist, and its S21 equals
clevra.toml's at every corner within 0.0001 dB.

The last CI run, of commit 0f26fdb on a clean clone with an empty HOME on
this machine's 8 cores, alone, passed every test (1481) and ended in
SIGNOFF PASS for all three configurations, with every planted fault caught.
`make check` exited 0. It took 18.2 minutes of wall time and 126.5
CPU-minutes of user and system time (`/usr/bin/time -v bash .ci/run`),
within the 20 minutes and 130 CPU-minutes of the plan's budget for this
step. The CI run of commit bb21612 took 19.7 minutes and 136.4 CPU-minutes
in an earlier session, on a machine of the same kind, and commit bb21612
was not run again on this one, so the 9.9 CPU-minutes between the two are
not put down to the design. Since then clevra_pa carries E1's coupling
to Lc1 and clevra_pc runs 16 more mirror runs over its seeds. The levers and what each saved are
in doc/notes/signoff-cost-budget.md.

The table below gives each configuration's CPU time and that of its
largest benches in the CI run of commit 0f26fdb. Each configuration's time
is the one that its `make check` printed. The benches' figures are read
from the run folders, one thread a run, where up to nine ngspice runs and
the tests shared the 8 cores.

| Configuration or bench | CPU-min | Runs |
|---|---|---|
| signoff/clevra.toml, rows and faults | 56.8 | |
| compress | 20.4 | 37 |
| enable | 14.0 | 10 |
| mirror | 6.2 | 21 |
| wakeup | 3.9 | 5 |
| model | 5.0 | 10 transistor runs and 10 model runs |
| the bias bypass fault | 1.4 | 5 bursts |
| signoff/clevra_pc.toml | 62.2 | |
| enable | 22.3 | 10 |
| compress | 16.9 | 21 |
| mirror | 13.7 | 19 |
| model | 6.3 | 10 transistor runs and 10 model runs |
| signoff/clevra_core.toml | 2.0 | |
| tests, on one core | 4.6 | 1481 tests |

The commands that a user runs took the times below on 8 cores. The
figures of earlier commits are those that this README gave, each measured
in the session that ran it, and runs made beside other runs are marked so.

| Command | Wall time (min) | CPU time (min) |
|---|---|---|
| `make check` (the CI run of commit 0f26fdb, alone) | 18.2 | 126.5 |
| `make check` (the CI run of commit bb21612, alone) | 19.7 | 136.4 |
| `make check` (the CI run of commit 1737ab4, alone, in the review) | 30.6 | 196.8 |
| `make check` (the CI run of commit 1737ab4, again, beside other runs) | 53.8 | 231.6 |
| `make check` (the CI run of commit fea6ecc, alone) | 29.5 | 184.7 |
| `make check` (the CI run of commit 0e6482b, alone; clevra_pc failed) | 30.1 | 194.5 |
| `make check` (the CI run of commit 6e9b627, alone; clevra_pc failed) | 33.3 | 183.9 |
| `make check` (the CI run of commit 56eac34, beside other runs) | 39.3 | 156.0 |
| `make check` (the CI run of commit e0789cb, beside make ruggedness; its switch fault was not caught) | 33.6 | 161.3 |
| `make check` (the CI run of commit e5ada4c, alone, in the review) | 25.3 | 120.1 |
| `make check` (the CI run of commit 55bbe04, alone) | 22.8 | 109.6 |
| `make` (a fresh clone of commit bb21612 with an empty HOME) | 4.0 | 15.7 |
| `make` (a fresh clone of commit 55bbe04 with an empty HOME) | 2.4 | 8.1 |
| `make supply-sweep` (commit 91edb88) | 1.5 | not timed |
| `make allowance` (commit 43a10bb, beside make ruggedness) | 13.9 | 14.0 |
| `make allowance` (commit f649374, 81 ns hold, beside other runs) | 13 | not timed |
| `make burst-gap` (commit 525f96e, BURST_GAP_JOBS=2, beside other runs) | 36 | not timed |
| `make ruggedness` (commit f5d4143, RUGGED_JOBS=7, beside make allowance MACRO=pc) | 25.9 | 160.4 |
| `make ruggedness` (commit 85de330, RUGGED_JOBS=6, beside the CI runs) | about 60 | not timed |
| `make ruggedness RUGGED_CORNERS=fast_cold RUGGED_VSWRS=2 RUGGED_NOMINAL=1` (commit f11fcd1, RUGGED_JOBS=2, with make extract, beside other runs) | 18.8 | 24.8 |
| `make sigma SIGMA_SAMPLES=4 SIGMA_VSWRS=` (commit 9416bae, SIGMA_JOBS=2, 15 mirror and 10 enable runs, with make extract, beside other runs) | 21.0 | 34.6 |
| `make sigma MACRO=pc SIGMA_SAMPLES=4` (commit 9416bae, SIGMA_JOBS=2, 15 mirror and 5 enable runs, beside other runs) | 25.1 | 45.2 |
| `make allowance MACRO=pc` (commit f5d4143, beside make ruggedness) | 21.6 | 21.1 |
| `make allowance MACRO=pc` (commit 2a154b8's design, summed from its parts, whose held drives ran again after a fix, beside other runs) | about 26 | about 26 |
| `make burst-gap MACRO=pc` (commit 715e2d7, BURST_GAP_JOBS=2, beside other runs) | 21.4 | 40.9 |
| `make pc-one-reference` (commit 0510667, beside other runs) | 9.0 | 8.4 |

## 7. Views and tree

The views of the macro that an integrator takes are listed below, each with
the command that makes it. The GDS, LEF, Liberty, Verilog, extracted
netlist and Touchstone files are built, not committed.

| View | File | Made by |
|---|---|---|
| GDS | build/layout/clevra_core.gds | `make layout` |
| Pin table | layout/clevra_core.pins and layout/clevra_pc_core.pins, one row a pin with its direction, use, pg_type and measured capacitance, from which every view below takes its pins | committed |
| LEF abstract | build/lef/clevra_core.lef | `make lef` (Magic, from the GDS) |
| LEF abstract, clevra_pc | build/lef/clevra_pc_core.lef | `make pc-lef` (Magic, from the GDS of `make pc-layout`) |
| Liberty, timing-free | build/views/clevra_core.lib and build/views/clevra_pc_core.lib | `make views` and `make pc-views` |
| Verilog black box | build/views/clevra_core.v and build/views/clevra_pc_core.v | `make views` and `make pc-views` |
| SPICE, schematic | spice/clevra_core.sp with its stages, and spice/clevra_pa.sp, the macro with its coils, lines and wiring estimates | committed |
| SPICE, clevra_pc | spice/clevra_pc_core.sp with clevra_pc_stage1, clevra_pc_stage2 and two clevra_stage3, and spice/clevra_pc.sp, the macro with its coils, branch lines and floorplan estimates | committed |
| SPICE, extracted core | build/extracted/clevra_core.spice | `make extract` (`signoff extract`) |
| Verilog-A | model/clevra_pa.va, compiled to build/model/clevra_pa.osdi | `make model` |
| Touchstone | build/touchstone/clevra_CORNER.s2p, one a corner | `make touchstone`, after `make check` |

Each Liberty view holds every pin with its direction, the supply and
ground pins as pg_pins, and no timing arc, and gives the PD pin its
capacitance at typical. clevra_core's 1.43 pF is the model bench's figure
on Magic's netlist with every finger (CI run of commit e0789cb, extracted
core). No bench of
signoff/clevra_pc.toml measures clevra_pc's PD pin, so its 3.76 pF was taken
by the same method, the model bench's wake-up deck at typical run on the
netlist and kit header of a signoff sim of clevra_pc's wakeup bench of
commit 56eac34 (schematic with estimated wire loads), with the charge that
the PD driver gives the pin from 0.5 ns before to 10 ns after the enable
divided by the pin's swing. The same deck on the netlist of clevra_pa's
wakeup bench (extracted core, commit 56eac34) gives 1.427 pF, against the
CI run's 1.43 pF. `make views` passed on the GDS that `make layout` draws of
commit 56eac34, with all 21 pins read as their rows give them. `make pc-lef`
and `make pc-views` have been run only on a stand-in GDS with
clevra_pc_core's ports and a prBoundary, because clevra_pc_core is not
drawn, and `make pc-layout` fails with that reason. Its pin table follows
the ports of spice/clevra_pc_core.sp, where M2A and M2B are still two
ports.

The project's folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one block a file: clevra_stage1 to clevra_stage3, clevra_core, clevra_coil, clevra_line, clevra_pa, and clevra_pc_stage1, clevra_pc_stage2, clevra_pc_core and clevra_pc |
| layout/ | the gdstk scripts of the core, one block a file (section 4), its PCell maker, the picture script, the pin tables of both cores, the Magic script of the LEF abstract and the OpenROAD script that reads the views back |
| model/ | the Verilog-A model of clevra_pa, which also serves clevra_pc |
| benches/ | the ngspice decks that signoff runs, with the shared tile fixture (fixture.sp, which includes the tile's grid, PD driver and macro from tile.sp and its reference mirrors from references.sp); the corner parameter combined chooses clevra_pa (0) or clevra_pc (1), so both macros run the same decks |
| clevra/ | the Python measurements that the benches call, the model fit, the ruggedness and large-signal runs, and the datasheet's plots, tables, pin table and Touchstone writer, and the writer of the Liberty and Verilog views |
| tables/ | npn13G2 unit, switch MOSFET and reference source tables, with their generator |
| tests/ | tests of the measurements, test inputs in cases/, planted faults in faults/ |
| signoff/ | the sign-off configurations (clevra.toml, every row; clevra_core.toml, the drawn core; clevra_pc.toml, the variant's own rows), the locked limits and the pending list |
| doc/ | the datasheet with its plots (clevra_pc's large-signal plot among them), the design review table, notes on each design failure met, in attempts/ the records of the design attempts at targets still missed, and the records of make burst-gap, make pc-corners, make pc-one-reference and, for clevra_pc, make burst-gap and make ruggedness |
