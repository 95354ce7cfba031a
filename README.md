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
lines, with the drawn wiring's series R and L at the core's ports. A
Verilog-A model (model/clevra_pa.va) gives the gain, AM-AM compression and
wake-up envelope, fitted at each corner to a transistor run of the extracted
core. The datasheet, doc/datasheet.rst, gives the pins, ratings, electrical
characteristics per corner, the model's parameters, the layout, and the coils
and lines that the macro expects. Its S-parameter plot, from the CI run named
in section 3 on the extracted core, is below.

![S21, S11 and S22 per corner](doc/clevra_sparam.png)

## 1. Block diagram

The signal path is shown below. Coils (L) and lines (TL) are lumped models
outside the drawn core. Everything else is inside clevra_core.

```
                                   VD                       VD                       VO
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
that each unit keeps its own base ballast. VD is the drivers' supply, filtered
from VCC inside the core. VO is the output choke's supply, 6 ohm of rppd below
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
| IREF1, IREF2, IREF3 | current input | 1.5, 1.5 and 3.0 mA into the pin when enabled |
| PD | CMOS input | high (VCC) powers down, low enables |

## 3. Results

The table below gives every row of the specification from one whole run of
`signoff run signoff/clevra.toml`, the CI run of commit 559dd68 on a clean clone, at the five
corners, with 8 fixed mismatch seeds at the corners where each mismatch row
is worst (slow_hot for S21 and OP1dB, fast_hot and fast_cold for the
collector peaks, typical for the quiescent power). The last nine rows are
the project's own, on the drivers' collectors, the collectors across the
enable, the bias mirrors and the reference pins. Every figure of that run
comes from the extracted core between its lumped coils and lines, with the
drawn wiring's series R and L in clevra_pa, except model_gain, which
compares the Verilog-A model with a transistor run of the extracted core.
signoff's own table labels these figures "schematic" in a configuration of
kind models, but its netlists are the extraction, and the extracted S21 of
`signoff run signoff/clevra_core.toml` in the same CI run equals the s21_27g
row at every corner. The worst figure is the one nearest its limit, with the
corner or sample where it fell, and the margin is its distance from the
limit. The datasheet gives every corner.

| Row | Limit | Typical | Worst (where) | Margin | Status |
|---|---|---|---|---|---|
| s21_27g | >= 10 dB | 18.44 dB | 15.08 dB (slow_hot) | 5.08 dB | met |
| s21_band | >= 7 dB | 17.56 dB | 14.01 dB (slow_hot) | 7.01 dB | met |
| s11_band | <= -7 dB | -11.65 dB | -10.08 dB (slow_hot) | 3.08 dB | met |
| s22_band | <= -5 dB | -9.00 dB | -8.38 dB (fast_hot) | 3.38 dB | met |
| mu | > 1 | 1.053 | 1.048 (slow_hot) | 0.048 | met |
| op1db | >= 4 dBm | 7.51 dBm | 5.07 dBm (slow_hot) | 1.07 dB | met |
| vce_peak | <= 1.6 V | 1.327 V | 1.529 V (fast_cold) | 71 mV | met |
| startup | <= 1 mV | 0.0009 mV | 0.0032 mV (fast_hot) | 1.0 mV | met |
| wakeup | <= 50 ns | 12.78 ns | 15.74 ns (slow_cold) | 34.26 ns | met |
| pd_current | <= 2 uA | held at 85 C only | 1.134 uA (fast_hot) | 0.866 uA | met |
| quiescent | <= 60 mW | 54.0 mW | 54.0 mW (typical) | 6.0 mW | met |
| function_typical | >= 10 dB | 18.40 dB | 18.40 dB (typical) | 8.40 dB | met |
| function | >= 10 dB | 18.40 dB | 15.07 dB (slow_hot) | 5.07 dB | met |
| model_gain | <= 0.5 dB | 0.059 dB | 0.120 dB (fast_cold) | 0.38 dB | met |
| s21_27g_mismatch | >= 10 dB | held at slow_hot | 15.04 dB (slow_hot, sample 4) | 5.04 dB | met |
| op1db_mismatch | >= 4 dBm | held at slow_hot | 5.00 dBm (slow_hot, sample 4) | 1.00 dB | met |
| vce_peak_mismatch | <= 1.6 V | held at fast_hot and fast_cold | 1.540 V (fast_cold, sample 2) | 60 mV | met |
| quiescent_mismatch | <= 60 mW | 52.3 to 56.2 mW | 56.2 mW (sample 8) | 3.8 mW | met |
| pae (stretch) | >= 12 % | 8.6 % | 8.6 % (typical) | -3.4 % | missed, gates nothing |
| op1db_stretch (stretch) | >= 7 dBm | 7.51 dBm | 7.51 dBm (typical) | 0.51 dB | met, gates nothing |
| wakeup_gated (project) | <= 50 ns | held at slow_cold | 21.96 ns (slow_cold) | 28.04 ns | met |
| vce1_peak (project) | <= 1.6 V | 1.182 V | 1.337 V (fast_hot) | 263 mV | met |
| vce2_peak (project) | <= 1.6 V | 1.348 V | 1.534 V (fast_hot) | 66 mV | met |
| vce1_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.343 V (fast_hot, sample 8) | 257 mV | met |
| vce2_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.543 V (fast_hot, sample 1) | 57 mV | met |
| enable_peak (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.5955 V (fast_cold) | 4.5 mV | met |
| mirror_peaking (project) | <= 1.2 | 1.121 | 1.179 (fast_cold) | 0.021 | met |
| iref_headroom (project) | >= 0.15 V | 0.325 V | 0.159 V (slow_cold) | 9 mV | met |
| iref_overvoltage (project) | >= 0.02 V | held at fast_hot | 0.022 V (fast_hot) | 2 mV | met |

The slow_hot corner sets the margin of most rows, because its gain is 3.4 dB
below typical. OP1dB there is 5.07 dBm nominal and 5.00 to 5.20 dBm over the
8 seeds, with stage 1 on 2 reference units and both drivers enlarged for it
(doc/notes/slow-hot-op1db-mismatch.md), so the plan's targets of 5 dBm
nominal and 4.5 dBm on every seed are met. The seeds are the same as
before, but they fall on a new extracted netlist, so part of their move
from 4.76 to 5.13 dBm is a new draw rather than the design. The output
collector peaks highest at fast_cold, where the drop resistor at VO and the
output stage's VCC feed and VO strap, simulated in clevra_pa, keep it 71 mV
under its limit (doc/notes/output-choke-winding.md). Over the seeds it peaks
at 1.481 to 1.493 V at fast_hot and 1.519 to 1.540 V at fast_cold, so every
collector meets the plan's 1.56 V target on every seed. The quiescent power
over mismatch is 52.3 to 56.2 mW, inside the plan's 57 mW target on each of
the 8 fixed seeds. The wake-up is timed from the PD command, the buffer's
input edge, to the last entry into the 1 dB band around the gain of a run
enabled throughout. The wake-up run starts from the powered-down operating
point, which stands for a power-down long enough for every bias and bypass
node to settle, and goes on 80 ns after the enable. It takes 10.2 to
15.7 ns, longer than the 3.9 to 6.9 ns of commit 84db7dd, because stage 1
now wakes last (doc/notes/enable-wake-order.md). The model's gain error is
the worst difference on drive steps that the fit did not see, from small
signal to the transistors' 1-dB input. The sign-off integrates by trap, and
the 27 GHz transients that read a gain or a peak step at 1 ps, where trap
agrees with gear at 0.25 ps within 0.02 dB (doc/notes/transient-step.md).

BVCEO binds every npn13G2, so the project's own rows vce1_peak and
vce2_peak hold each driver's collector, read against its own emitter port
at the 1-dB input, to the same 1.6 V at every corner, and their seeded rows
do so over the 8 seeds of both fast corners. The drivers' choke supply VD is
fed through a 12.5 ohm rppd, which holds its value over temperature, and
half of its capacitors are undamped, so that the chokes keep their 27 GHz
ground behind it (doc/notes/driver-collector-peak.md). Stage 2 peaks at
1.534 V at fast_hot and 1.523 V at fast_cold, and over the seeds of both
every collector stays within 1.543 V, inside the plan's 1.56 V target
(doc/attempts/driver-collector-drop.md).

Past the 1-dB input the compress bench steps on to 4 dBm, at least 10 dB
past every corner's 1-dB input, and compress prints the available input at
which the first collector reaches 1.6 V against its emitter
(pin_vce_limit_dbm), its stage (vce_limit_stage), its distance past the
1-dB input (vce_limit_past_db) and each choke's DC current there
(ilc1_limit_ma to ilc3_limit_ma). A corner at which no collector reaches
1.6 V prints vce_limit_found = 0 and the top of its drive (pin_top_dbm).
The least of these crossings over the corners is the output collector at
fast_cold, at -9.31 dBm, 1.88 dB past that corner's 1-dB input, and stage 2
at fast_hot reaches 1.6 V at -6.30 dBm, 1.71 dB past its own. No collector
reaches 1.6 V up to 4 dBm at typical, slow_hot or slow_cold. The datasheet
states the input rating 0.1 dB below the crossing, rounded down to 0.1 dB,
at -9.5 dBm, because a drive held there heats the arrays for longer than a
staircase step does. The enable bench drives that level from a long
power-down at both fast corners, with the fixture's references running in
power-down and sharing their charge into the bias nodes at the enable, and
the project's row enable_peak holds every collector within 1.6 V from the
enable until it settles: 1.5955 V at fast_cold, on the output collector,
0.8 mV above its settled value. The rating misses its target of 2 dB above
both fast corners' 1-dB inputs (-6.00 dBm), and three recorded attempts with
larger drops reached -8.25 dBm at most, each at a cost at slow_hot
(doc/attempts/input-rating.md).

`make ruggedness` rates the input into a mismatched load in the same way:
for 1.2, 1.5 and 2:1 VSWR at eight phases, and for 50 ohm, at both fast
corners, it finds the input at which the first collector reaches 1.6 V
from drive staircases that bracket the crossing. The crossings of its run
of commit 57d7f53 on the extracted core are -9.30, -10.79, -12.29 and
-13.85 dBm at 1:1, 1.2:1, 1.5:1 and 2:1, every one set by the output
collector at fast_cold, at 225 degrees for the mismatched loads, so the
datasheet rates the input at -9.5, -10.9, -12.4 and -14.0 dBm. Its 50 ohm
row lies 0.02 dB from compress's. The plan's target of every collector
within 1.6 V into 2:1 at the fast corners' 1-dB drive is missed: into 2:1
the crossing lies 2.66 dB below fast_cold's 1-dB input (signoff/pending).

The datasheet also gives what a PA's user needs past the rows. `make
large-signal` drives each corner's extracted core from 20 dB below its
1-dB input to 6 dB past it (run of commit 559dd68). No corner saturates
there: the largest output reached is 8.45 dBm at slow_hot to 12.13 dBm at
fast_cold, with PAE still rising to 10.7 to 15.9 %. At the 1-dB input the
output stage's collector efficiency is 10.8 to 16.5 %, AM-PM is 0.35 to
4.07 degrees, and the second and third harmonics at RFOUT are -26.9 to
-33.6 dBc and -35.5 to -40.7 dBc. The model's AM-AM records lie on the
transistor curves up to the 1-dB point (datasheet section 6.1). From the
sparam runs of the CI run of commit 559dd68 on the extracted core, S12 is at
most -56.98 dB across the band (slow_hot) and the group delay of S21 lies
between 59.4 and 72.9 ps. At typical, S21 at 27 GHz rises by 0.69 dB from
1.08 to 1.32 V (`make supply-sweep` of commit 559dd68, extracted core). The
turn-off, from the PD command to the output 20 dB below its settled level,
takes 1.00 to 3.67 ns (wakeup bench of the same CI run at every corner,
extracted core).

Each mirror closes its diode connection through its PMOS series switch: the
reference units' collectors sit on the IREF pin, and the switch runs from
the pin to the bias node that feeds every ballast, so it carries only base
current and drops under 2 mV. sparam prints each IREF pin's voltage and its
distance below the VCC pin (iref1_below_vcc_v to iref3_below_vcc_v), and
the project's row iref_headroom holds the least of them at the datasheet's
0.15 V of compliance, 0.159 V at slow_cold. The switch sits in the mirror's
loop, so the mirror bench sweeps each IREF pin's impedance from 10 MHz to
200 GHz, driven from the fixture's mirrors and from the least capacitive
kit mirror that keeps 0.15 V of compliance (tables/source_mos.md). The
project's row mirror_peaking holds the worst pin's peak over its minimum
from 10 MHz to 1 GHz within 1.2 with both sources: 1.179 at most (IREF3 with
the fixture's mirrors at fast_cold), and 1.165 with the small source. Each
switch's resistance lies near its pin's 1/gm, 9, 9 and 17 fingers of 10 um
at L = 0.13 um, and the bias bypasses are 22, 10 and 30 pF
(doc/notes/mirror-source-range.md). Their off-leakage sets the power-down
current, 1.13 uA at fast_hot, which meets the specification's 2 uA and
misses the plan's 0.5 uA (signoff/pending). With the references gated by PD
the wake-up at slow_cold takes 22.0 ns (row wakeup_gated), so the tile may
gate them. In power-down an IREF pin takes 1 uA at 22 mV above VCC at
fast_hot (row iref_overvoltage), so the datasheet rates the pins at
VCC + 0.02 V and asks for VCC before the references.

In the same CI run, signoff/clevra_core.toml ended in SIGNOFF PASS: no DRC
error, an LVS match, and S21 at 27 GHz of 15.08 to 21.14 dB on the extracted
core, equal to the s21_27g row at every corner. Four faults are planted, each a patch under tests/faults that the
sign-off applies to a copy and, for the circuit faults, remakes the GDS
from. Every one is caught.

| Fault | Row that catches it | Runs | Figure with the fault |
|---|---|---|---|
| stage 3 series switch drawn as an NMOS | function_typical | 1 burst | burst gain -4.85 dB at typical |
| stage 2 feedback resistor drawn ten times as wide (110 ohm) | s21_27g | 5 sparam | S21 7.31 to 12.32 dB, below 10 dB at 2 corners |
| stage 2 bias bypass drawn at ten times its value | wakeup | 5 wakeup | wake-up 49.4 to 71.1 ns, above 50 ns at 4 corners |
| one stage 3 emitter strap short of the E3 bar | LVS, in signoff/clevra_core.toml | none | port E3 lacks one emitter |

Each circuit fault is caught by the row of least CPU time that catches it.
The NMOS switch leaves stage 3 unbiased, which the single burst run of
function_typical shows. The feedback resistor moves only the small-signal
gain, and the five AC runs of s21_27g catch it. The bypass moves only the
wake-up. A signoff sim run on a patched copy of commit 572420e found that
the burst run at typical passes with the feedback fault (10.005 dB), and
that the mirror bench, the one shorter bench that drives IREF2, finds no
peak at IREF2 with the bypass fault at typical. Neither check was repeated
on the resized bias. The feedback fault moves the model's fitted gain from
18.54 dB to 9.95 dB at typical (signoff sim of the model bench on a patched
copy of commit 0b72291).

## 4. Layout

The core clevra_core is 516.5 by 364.5 um (0.188 mm2). The scripts in
layout/ draw it with gdstk from the kit's npn13G2 cell and the kit's PCells,
and `make layout` writes build/layout/clevra_core.gds. The RF path runs left to
right along the top edge, where the coils and lines attach, and the
decoupling block, the driver supply filter and the output choke's drop
resistor fill the bottom. The bias bypasses of stages 1 and 3 (three and
four cap_cmim of 7.4 pF) lie in a row between the two. The output stage is two mirrored rows of 18 units
with 2 references each at their centre, sharing one centre-fed base feed,
each row with its own emitter bar and collector bus. The picture below comes
from `make layout-picture` (layout/picture.py, KLayout).

![clevra_core layout](doc/clevra_core_layout.png)

Every port of clevra_core is a TopMetal2 pad on the core's edge, with a pin
shape (134/2) over the pad and the port's label (134/25) inside it, and a
prBoundary rectangle (189/4) is the core's outline, so that the tile's
place-and-route can take the GDS. E1 to E3 have a pin on every emitter arm
and end strap that reaches the top edge, because the wiring estimates below
take the return up all of them in parallel. The pins of VD and VCC cover the
comb bar under each comb's first arm, where the estimate of the VCC feed
begins.

The scripts are split as spice/ is, one block a file, as listed below.
`make layout` runs layout/clevra_core.py.

| File | Contents |
|---|---|
| clevra_core.py | the top, which makes the kit cells, places the blocks, writes the GDS and prints the reports |
| clevra_stage1.py, clevra_stage2.py, clevra_stage3.py | each stage's array and bias block, and the in-band bias bypass of stage 2 |
| arrays.py | the emitter bar and the array that stages 1 and 2 share |
| unit_cells.py | the unit and reference cells of every stage |
| bias.py | the power-down switches, bias and IREF lines and bias pins of every stage |
| supply.py | the decoupling, the VD resistor, the drop resistor at VO, the bias bypass row and the ground rails |
| rf_ports.py | the input network, feedback, collector damping and output network |
| floorplan.py | device sizes and the floorplan |
| drawing.py | layers, rules and the drawing helpers (Sheet, Device, make_pcell) |
| estimates.py | the wiring estimates and current densities |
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
by `make layout` and listed below, as the drawing of commit f83ce14 gave them
(typical sheet and via resistance, Grover's inductance). Each emitter return
also carries a 3 pH and 10 mohm link into the tile's ground, which has no
drawn length.

| Path | Length (um) | Width (um) | R (mohm) | L (pH) |
|---|---|---|---|---|
| E1 return, bar to pin | 23.0 | 45.6 | 48.9 | 3.37 |
| E2 return, bar to pin | 23.0 | 82.8 | 28.7 | 2.24 |
| E3 return, two bars and end straps | 102.4 | 14.0 | 13.5 | 10.37 |
| INL, stage 1 base feed | 59.7 | 3.0 | 374.1 | 20.28 |
| M1, stage 2 base feed | 80.2 | 4.0 | 172.7 | 21.23 |
| C2, stage 2 collector bus | 89.5 | 10.0 | 290.4 | 5.15 |
| M2, stage 3 base feed | 109.5 | 5.9 | 237.8 | 32.47 |
| C3, stage 3 collector buses | 70.6 | 11.0 | 119.5 | 13.52 |

The extraction has no resistance, so the script also prints each output
unit's emitter offset from the drawn bars' resistance at slow_hot. On the
same drawing the worst is -0.375 mV (the first unit of the upper row), about
0.6 % of its current. The VCC feed to the drop resistor (0.386 ohm on the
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
The stage currents are the chokes' currents from compress at the input
rating's crossing and the 1-dB inputs, typed into layout/estimates.py from
the signoff run of commit 57d7f53. The worst path on that drawing is a lower
reference lane of stage 3, which carries its own reference's current and
that of the reference above it, at 0.833.

## 5. Building and checking

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the Python environment, draws the core, runs every bench once at the typical corner on the extracted core (nominal, no mismatch, one bench a core) and prints the summary and row lines that `signoff sim` gives for each |
| `make check` | runs the tests, draws the core and its LEF, prints signoff/pending, then runs `signoff run` on each configuration in signoff/, whole |
| `make layout` | draws the core into build/layout/clevra_core.gds and prints the wiring estimates |
| `make layout-picture` | writes doc/clevra_core_layout.png from the GDS |
| `make lef` | writes the LEF abstract build/lef/clevra_core.lef from the GDS with Magic (layout/lef.tcl, which gives each pin its direction and use) |
| `make extract` | writes the extracted netlist build/extracted/clevra_core.spice with `signoff extract` |
| `make model` | compiles model/clevra_pa.va with OpenVAF into build/model/clevra_pa.osdi |
| `make datasheet` | after `make check` and `make supply-sweep`, writes the datasheet's plots and tables from the sign-off run in build/signoff/clevra, with the model records, and the core pin table from the GDS |
| `make model-records` | runs the fitted model of each corner over the long AM-AM and wake-up records into build/records/ |
| `make touchstone` | writes one Touchstone file a corner into build/touchstone/ from the same run |
| `make ruggedness` | not in CI: on the extracted core at fast_hot and fast_cold, finds the largest available input at which every collector stays within 1.6 V into 50 ohm and into 1.2, 1.5 and 2:1 VSWR at eight phases, from short drive staircases that bracket each crossing, records each run in build/ruggedness/, prints the ratings and the design targets, and rewrites the datasheet's rating and ruggedness tables; RUGGED_JOBS (default 2) sets how many staircases go at once |
| `make ruggedness-tables` | rewrites the same tables from the records of a finished `make ruggedness`, with no run |
| `make allowance` | not in CI: on the extracted core at fast_hot and fast_cold, runs compress, then its staircase again at a 0.25 ps step and a drive held 21 ns at its crossing, one run at a time, and prints each collector's peaks at 1 ps and 0.25 ps at the two steps around the crossing, the held drive's settled peaks against the staircase's, the slope of the setting collector's peak, and the largest step error and thermal lag over the corners (mV, positive where the staircase reads low), into build/allowance/allowance.csv |
| `make large-signal` | not in CI: after `make check`, on each corner's extracted core from the sign-off run, drives one staircase at 27 GHz from 20 dB below the 1-dB input to 6 dB past it, records the steps in build/large_signal/, and rewrites the datasheet's section 6.1 with its two plots; LARGE_JOBS (default 5) sets how many corners go at once |
| `make supply-sweep` | not in CI: runs the sparam bench at typical on the extracted core at five supplies from 1.08 to 1.32 V into build/supply_sweep/, which `make datasheet` reads for its table of gain against supply |
| `make tables` | rebuilds the device tables in tables/ |

The project needs `signoff`, the sign-off tool that is installed on the
machine (`signoff help`), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF for the model,
Python 3.11, and a Python with the klayout module in PYTHON_EXE for the kit's
PCells. The Python packages are numpy, scipy, scikit-rf, matplotlib,
gdstk and pytest, installed into .venv by `make`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

CI (.ci/run) installs the system packages it uses and calls `make check`.
The CI run of commit 559dd68 on a clean clone, with an empty HOME, passed in
24.1 minutes of wall time and 109.3 CPU-minutes of user and system time
(`/usr/bin/time -v bash .ci/run`) on this machine's 8 cores, alone on the
machine, against 22.4 minutes and 107.4 CPU-minutes for commit 135708e.
The design is that of 135708e, and every sign-off value is the same. The
difference is the LEF abstract and its check, and the wakeup bench's
turn-off run at five corners and in the bias bypass fault's five runs. It
was not run on 2 cores; at its CPU time it would take about an hour there,
within CI's 120 minutes. The last CI run, of commit c59c8d9 on a clean
clone, which differs from 559dd68 only in the README, the datasheet, its
plots and the name that the Makefile gives the pin table's GDS, passed in
21.5 minutes and 99.2 CPU-minutes with the same values in every row.

The commands that a new user runs took the times below, each on a fresh
clone of commit 559dd68 with an empty HOME on this machine's 8 cores,
alone. `make lef`, `make large-signal` and `make supply-sweep` ran one after
the other in the clone of the CI run above, after its `make check`. Each
includes the drawing of the core where it needs it (about 0.5 minutes).

| Command | Wall time (min) | CPU time (min) |
|---|---|---|
| `make` | 3.5 | 13.7 |
| `make check` (the CI run) | 24.1 | 109.3 |
| `make lef` | 0.6 | 0.6 |
| `make large-signal` (LARGE_JOBS=5) | 4.4 | 11.2 |
| `make supply-sweep` | 1.3 | 1.3 |
| `make ruggedness RUGGED_JOBS=4` (commit 57d7f53, beside a whole sign-off run) | 13.5 | 33.6 |

The tables below give where the time went in the CI run of commit
135708e, which was not measured again bench by bench, beside the CI runs of commit
57618cb (8 cores, alone) and of commit 84db7dd. The wall times of the groups
come from the run's log. The CPU minutes of each group and bench are those
of its processes, read from /proc every 2 s during the run, which miss the
shortest of them, so they add up to 102.3 of the whole run's 107.4, which is
that of /usr/bin/time. The wall times of commit 135708e's groups are those
that signoff and the log print. A bench's are those of its ngspice processes alone.
The figures of 57618cb are its single-thread run times summed over each
bench's runs.

| Group | 57618cb wall (min) | 84db7dd wall (min) | 84db7dd CPU (min) | 135708e wall (min) | 135708e CPU (min) |
|---|---|---|---|---|---|
| Set-up, tests, drawing and model | | 2.1 | 2.1 | 2.7 | 3.9 |
| signoff/clevra.toml, rows | | 7.8 | 55.6 | 13.9 | 87.9 |
| signoff/clevra.toml, faults | 26.8 | 4.1 | 7.0 | 4.7 | 8.7 |
| signoff/clevra_core.toml | | 1.2 | 1.9 | 1.2 | 1.8 |
| Whole run | 69.7 | 15.3 | 72.4 | 22.4 | 107.4 |

| Bench | Runs | 57618cb (CPU-min) | 84db7dd (CPU-min) | 135708e (CPU-min) |
|---|---|---|---|---|
| compress | 29 (21 at 57618cb) | 108 | 36.2 | 43.8 |
| supply | 11 | 50 | 1.1 | 7.4 |
| wakeup | 5 | 49 | 6.5 | 6.1 |
| model | 5 | 38 | 5.7 | 9.1 |
| burst | 5 | 29 | 2.0 | 2.1 |
| startup | 5 | 17 | 1.2 | 0.8 |
| sparam | 12 (18 at 57618cb) | 5 | 1.5 | 3.3 |
| mirror | 5 (none at 57618cb) | | 1.3 | 10.0 |
| enable | 2 (new) | | | 3.0 |
| wakeup_gated | 1 (new) | | | 1.6 |
| overvoltage | 1 (new) | | | 0.4 |
| bias bypass fault, wakeup | 5 | 43 | 5.5 | 7.2 |
| feedback fault, sparam | 5 | | 0.6 | 0.4 |
| NMOS switch fault, burst | 1 | | 0.4 | 0.5 |

The benches keep every row, seed and corner. The sign-off integrates by
trap, which lets the 27 GHz transients step at 1 ps in place of 0.5 ps, the
compress staircase covers only the drive that its figures read, the supply
bench reads two operating points, and the wake-up benches start from the
powered-down operating point in place of a 1 us idle. Each bench's figures
before and after, at every corner, are in doc/notes/signoff-cost.md. The
operating points have grown slower since the fixture's references became a
subcircuit, which moves ngspice's gmin stepping onto another path: the
supply deck at typical solved in 51 s of CPU time with the fixture of
commit 135708e and in 9 s with the old fixture's lines, with the same
figures to six digits, and two other variants of the new fixture took 29
and 103 s. That is most of the growth of supply, mirror (which also solves
twice as many operating points, one for each source) and sparam. The model
bench's wake-up run is 45 ns past the enable, where it was 24 ns.

## 6. Views and tree

The views of the macro that an integrator takes are listed below, each with
the command that makes it. The GDS, LEF, extracted netlist and Touchstone
files are built, not committed.

| View | File | Made by |
|---|---|---|
| GDS | build/layout/clevra_core.gds | `make layout` |
| LEF abstract | build/lef/clevra_core.lef | `make lef` (Magic, from the GDS) |
| SPICE, schematic | spice/clevra_core.sp with its stages, and spice/clevra_pa.sp, the macro with its coils, lines and wiring estimates | committed |
| SPICE, extracted core | build/extracted/clevra_core.spice | `make extract` (`signoff extract`) |
| Verilog-A | model/clevra_pa.va, compiled to build/model/clevra_pa.osdi | `make model` |
| Touchstone | build/touchstone/clevra_CORNER.s2p, one a corner | `make touchstone`, after `make check` |

The project's folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one block a file: clevra_stage1 to clevra_stage3, clevra_core, clevra_coil, clevra_line, clevra_pa |
| layout/ | the gdstk scripts of the core, one block a file (section 4), its PCell maker, the picture script and the Magic script of the LEF abstract |
| model/ | the Verilog-A model of clevra_pa |
| benches/ | the ngspice decks that signoff runs, with the shared tile fixture (fixture.sp, which includes the tile's grid, PD driver and macro from tile.sp and its reference mirrors from references.sp) |
| clevra/ | the Python measurements that the benches call, the model fit, the ruggedness and large-signal runs, and the datasheet's plots, tables, pin table and Touchstone writer |
| tables/ | npn13G2 unit, switch MOSFET and reference source tables, with their generator |
| tests/ | tests of the measurements, test inputs in cases/, planted faults in faults/ |
| signoff/ | the two sign-off configurations (clevra.toml, every row; clevra_core.toml, the drawn core), the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table, notes on each design failure met, and in attempts/ the records of the design attempts at targets still missed |
