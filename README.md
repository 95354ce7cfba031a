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
`signoff run signoff/clevra.toml`, the CI run of commit f9e827b on a clean
clone, at the five corners, with 8 fixed mismatch seeds at the corners where
each mismatch row is worst (slow_hot for S21 and OP1dB, fast_hot and
fast_cold for the collector peaks, typical for the quiescent power). The
last four rows are the project's own, on the drivers' collectors. Every figure of that run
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
| s21_27g | >= 10 dB | 18.36 dB | 14.85 dB (slow_hot) | 4.85 dB | met |
| s21_band | >= 7 dB | 17.48 dB | 13.77 dB (slow_hot) | 6.77 dB | met |
| s11_band | <= -7 dB | -11.60 dB | -10.03 dB (slow_hot) | 3.03 dB | met |
| s22_band | <= -5 dB | -8.96 dB | -8.34 dB (fast_hot) | 3.34 dB | met |
| mu | > 1 | 1.053 | 1.048 (slow_hot) | 0.048 | met |
| op1db | >= 4 dBm | 7.43 dBm | 4.87 dBm (slow_hot) | 0.87 dB | met |
| vce_peak | <= 1.6 V | 1.328 V | 1.531 V (fast_cold) | 69 mV | met |
| startup | <= 1 mV | 0.0008 mV | 0.0022 mV (fast_hot) | 1.0 mV | met |
| wakeup | <= 50 ns | 7.33 ns | 10.22 ns (slow_cold) | 39.8 ns | met |
| pd_current | <= 2 uA | held at 85 C only | 0.054 uA (slow_hot) | 1.95 uA | met |
| quiescent | <= 60 mW | 53.4 mW | 53.4 mW (typical) | 6.6 mW | met |
| function_typical | >= 10 dB | 18.14 dB | 18.14 dB (typical) | 8.14 dB | met |
| function | >= 10 dB | 18.14 dB | 14.62 dB (slow_hot) | 4.62 dB | met |
| model_gain | <= 0.5 dB | 0.053 dB | 0.114 dB (fast_cold) | 0.39 dB | met |
| s21_27g_mismatch | >= 10 dB | held at slow_hot | 14.76 dB (slow_hot, sample 6) | 4.76 dB | met |
| op1db_mismatch | >= 4 dBm | held at slow_hot | 4.73 dBm (slow_hot, sample 2) | 0.73 dB | met |
| vce_peak_mismatch | <= 1.6 V | held at fast_hot and fast_cold | 1.541 V (fast_cold, sample 7) | 59 mV | met |
| quiescent_mismatch | <= 60 mW | 51.0 to 57.8 mW | 57.8 mW (sample 4) | 2.2 mW | met |
| pae (stretch) | >= 12 % | 8.6 % | 8.6 % (typical) | -3.4 % | missed, gates nothing |
| op1db_stretch (stretch) | >= 7 dBm | 7.43 dBm | 7.43 dBm (typical) | 0.43 dB | met, gates nothing |
| vce1_peak (project) | <= 1.6 V | 1.183 V | 1.338 V (fast_hot) | 262 mV | met |
| vce2_peak (project) | <= 1.6 V | 1.349 V | 1.537 V (fast_hot) | 63 mV | met |
| vce1_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.348 V (fast_hot, sample 2) | 252 mV | met |
| vce2_peak_mismatch (project) | <= 1.6 V | held at fast_hot and fast_cold | 1.545 V (fast_hot, sample 2) | 55 mV | met |

The slow_hot corner sets the margin of most rows, because its gain is 3.5 dB
below typical. OP1dB there is 4.87 dBm nominal and 4.73 to 5.30 dBm over the
8 seeds, with stage 1 on 2 reference units and both drivers enlarged for it
(doc/notes/slow-hot-op1db-mismatch.md). The output collector peaks highest
at fast_cold, where the drop resistor at VO and the output stage's VCC feed
and VO strap, now simulated in clevra_pa, keep it 69 mV under its limit
(doc/notes/output-choke-winding.md). Over the seeds it peaks at 1.488 to
1.501 V at fast_hot and 1.528 to 1.541 V at fast_cold, so every collector
meets the plan's 1.56 V target on every seed. The quiescent power over
mismatch keeps 2.2 mW under its limit, and misses the plan's 57 mW target
on some seeds. The plan's 5 dBm at slow_hot and the 57 mW target were each
tried three times without a change that kept the other rows (doc/attempts/),
so the design stays as it was there. The wake-up is timed from the PD
command, the buffer's input edge, to the last entry into the 1 dB band
around the gain before PD was asserted, after 1 us of power-down with the
tone off, and the run goes on 100 ns after the enable. The model's gain
error is the worst difference on drive steps that the fit did not see, from
small signal to the transistors' 1-dB input. The 27 GHz transients run in
0.5 ps steps, where OP1dB and the collector peak agree with 0.25 ps
(doc/notes/transient-step.md).

BVCEO binds every npn13G2, so the project's own rows vce1_peak and
vce2_peak hold each driver's collector, read against its own emitter port
at the 1-dB input, to the same 1.6 V at every corner, and their seeded rows
do so over the 8 seeds of both fast corners. The drivers' choke supply VD is
fed through a 12.5 ohm rppd, which holds its value over temperature, and
half of its capacitors are undamped, so that the chokes keep their 27 GHz
ground behind it (doc/notes/driver-collector-peak.md). In the CI run, on the
extracted core, stage 2 peaks at
1.537 V at fast_hot and 1.525 V at fast_cold, and over the seeds of both
every collector stays within 1.545 V, inside the plan's 1.56 V target
(doc/attempts/driver-collector-drop.md).

Past the 1-dB input the compress bench steps on to 4 dBm, at least 10 dB
past every corner's 1-dB input, and compress prints the available input at
which the first collector reaches 1.6 V against its emitter
(pin_vce_limit_dbm), its stage (vce_limit_stage), its distance past the
1-dB input (vce_limit_past_db) and each choke's DC current there
(ilc1_limit_ma to ilc3_limit_ma). A corner at which no collector reaches
1.6 V prints vce_limit_found = 0 and the top of its drive (pin_top_dbm).
The datasheet's input rating is the least of these inputs over the
corners. In the CI run the output collector at fast_cold reaches 1.6 V
first, at -9.38 dBm, 1.82 dB past that corner's 1-dB input, and stage 2 at
fast_hot at -6.36 dBm, 1.62 dB past its own. No collector reaches 1.6 V up
to 4 dBm at typical, slow_hot or slow_cold, where the drivers' current
under drive lowers VD. The rating of -9.38 dBm misses its target of 2 dB
above both fast corners' 1-dB inputs (-5.97 dBm), and three recorded
attempts with larger drops reached -8.25 dBm at most, each at a cost at
slow_hot (doc/attempts/input-rating.md).

sparam prints each IREF pin's voltage and the least distance of a pin below
the VCC pin (iref_headroom_v). In the CI run it is 0.113 V at slow_cold, against the
datasheet's 0.15 V of compliance, because the PMOS series switches, drawn
with 55 um fingers, drop about 50 mV where the kit's model passes less
current per um than at the 10 um fingers they were sized from. A resize to
20 mV was drawn and passed the core's sign-off, but made every extracted
run about 47 % longer and still left 0.143 V, so it is not in this design
(doc/notes/switch-finger-table.md). Both items stand in signoff/pending.

In the same CI run, signoff/clevra_core.toml ended in SIGNOFF PASS: no DRC
error, an LVS match, and S21 at 27 GHz of 14.85 to 21.07 dB on the extracted
core. Four faults are planted, each a patch under tests/faults that the
sign-off applies to a copy and, for the circuit faults, remakes the GDS
from. Every one is caught.

| Fault | Row that catches it | Figure with the fault |
|---|---|---|
| stage 3 series switch drawn as an NMOS | function_typical | burst gain -4.38 dB at typical |
| stage 2 feedback resistor drawn ten times as wide (110 ohm) | s21_27g | S21 7.03 to 12.23 dB, below 10 dB at 3 corners |
| stage 2 bias bypass drawn at ten times its value | wakeup | wake-up 51.4 to 75.9 ns at every corner |
| one stage 3 emitter strap short of the E3 bar | LVS, in signoff/clevra_core.toml | port E3 lacks one emitter |

The feedback fault moves the model's fitted gain from 18.54 dB to 9.95 dB at
typical (signoff sim of the model bench on a patched copy of commit 0b72291).
Into a 2:1 VSWR load at the fast corners' 50 ohm 1-dB drive the output
collector peaks at up to 1.741 V (fast_cold, 225 degrees) and goes above
1.6 V at 6 of 16 phases, while the drivers stay within 1.571 V. At 1.2:1
every collector of every phase stays within 1.6 V, at most 1.583 V on the
output at fast_cold and 225 degrees, so the datasheet rates the load at
1.2:1. The rating is bounded by the grid of VSWRs tried. These figures come
from `make ruggedness` of commit e6da73e on the extracted core, which reads
every collector (datasheet sections 3 and 11). No row of the specification
holds them, and the plan's target of 1.6 V at every phase of a 2:1 load is
not met.

## 4. Layout

The core clevra_core is 516.5 by 274 um (0.142 mm2). layout/clevra_core.py
draws it with gdstk from the kit's npn13G2 cell and the kit's PCells, and
`make layout` writes build/layout/clevra_core.gds. The RF path runs left to
right along the top edge, where the coils and lines attach, and the
decoupling block, the driver supply filter and the output choke's drop
resistor fill the bottom. The output stage is two mirrored rows of 18 units
with 2 references each at their centre, sharing one centre-fed base feed,
each row with its own emitter bar and collector bus. The picture below comes
from `make layout-picture` (layout/picture.py, KLayout).

![clevra_core layout](doc/clevra_core_layout.png)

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
0.6 % of its current. The VCC feed to the drop resistor (0.346 ohm) and the
strap from the resistor to VO (0.170 ohm) carry only the output stage's
current, so clevra_pa carries them as one series resistance, rvo, between
VO and the output choke, and `make layout` marks both as carried. The other
bias and supply lines that it prints carry bias or gate current only and
are not simulated.

The script also prints every drawn DC path with its current at the rated
input or the fast corners' 1-dB input, whichever is higher, its width or
cut count and its ratio to the kit's current density (SG13G2 Process
Specification, section 2.15), and `make layout` fails above a ratio of 1.
The stage currents are the chokes' currents from compress, typed into the
script with the runs named beside them. The worst path on the drawing of
f83ce14 is the stage 1 bias line's Via2 stack into its rail, at 0.938.

## 5. Building and checking

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the Python environment, draws the core, runs every bench once at the typical corner on the extracted core (nominal, no mismatch, one bench a core) and prints the summary and row lines that `signoff sim` gives for each |
| `make check` | runs the tests, draws the core, prints signoff/pending, then runs `signoff run` on each configuration in signoff/, whole |
| `make layout` | draws the core into build/layout/clevra_core.gds and prints the wiring estimates |
| `make layout-picture` | writes doc/clevra_core_layout.png from the GDS |
| `make model` | compiles model/clevra_pa.va with OpenVAF into build/model/clevra_pa.osdi |
| `make datasheet` | after `make check`, writes the datasheet's plots and tables from the sign-off run in build/signoff/clevra, with the model records |
| `make model-records` | runs the fitted model of each corner over the long AM-AM and wake-up records into build/records/ |
| `make touchstone` | writes one Touchstone file a corner into build/touchstone/ from the same run |
| `make ruggedness` | not in CI: drives RFOUT into a 2:1 VSWR load at eight phases at the 50 ohm 1-dB drive of fast_hot and fast_cold, on the extracted core, then at 1.2 and 1.1 VSWR until every phase keeps the collector of every stage within 1.6 V, records each phase in build/ruggedness/, prints each stage's collector peak and the output power of each phase and the load rating, and rewrites the datasheet's ruggedness tables; RUGGED_JOBS (default 2) sets how many phase runs go at once |
| `make tables` | rebuilds the device tables in tables/ |

The project needs `signoff`, the sign-off tool that is installed on the
machine (`signoff help`), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF for the model,
Python 3.11, and a Python with the klayout module in PYTHON_EXE for the kit's
PCells. The Python packages are numpy, scipy, scikit-rf, matplotlib,
gdstk and pytest, installed into .venv by `make`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

CI (.ci/run) installs the system packages it uses and calls `make check`.
The CI run of commit f9e827b on a clean clone, with an empty HOME, passed
in 94.2 minutes of wall time and 494 CPU-minutes of user and system time
(`/usr/bin/time -v bash .ci/run`) on this machine's 8 cores, alone on the
machine for its first 65 minutes. The groups took the times below. The CPU
minutes of each group are those of its ngspice, pytest and Magic
processes, read from /proc every 3 s during the run, so they leave out the
Python measurements and the set-up.

| Group | Wall (min) | CPU (min) | Runs |
|---|---|---|---|
| Set-up, tests, drawing and model | 3.7 | 2.2 in pytest | 310 tests |
| signoff/clevra.toml, rows | 57.9 | 419 | 29 compress (203 CPU-min), 11 supply (63), 5 wakeup (61), 20 model (35), 5 burst (34), 5 startup (22), 12 sparam (3) |
| signoff/clevra.toml, faults | 30.8 | 59 | three faults, nearly all of it the bias bypass fault's five wake-up runs, two at a time |
| signoff/clevra_core.toml | 1.8 | 2.7 | DRC, LVS, extraction, S21 at five corners and the strap fault |

The 16 compress seeds of both fast corners serve the output's and both
drivers' seeded rows at once, and the staircase past the 1-dB input added
about 8 % to each compress run. The run is over the 150 CPU-minutes that a
2-core machine allows, and a 2-core machine was not tried. During the
faults the run shared the machine first with `make datasheet` (5 minutes,
one process) and then, for its last 21 minutes, with `make` on another
fresh clone of commit f9e827b (empty HOME), which took 13.0 minutes of wall
time and 46.5 CPU-minutes, with the seven benches at typical side by side. `make
ruggedness` of commit e6da73e, with its 2:1 and 1.2:1 sweeps, took
31 minutes with six phase runs at a time (`make ruggedness RUGGED_JOBS=6`),
alone on the machine but for two compress runs of the design attempts.

## 6. Tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: clevra_stage1 to clevra_stage3, clevra_core, clevra_coil, clevra_line, clevra_pa |
| layout/ | the gdstk script of the core, its PCell maker and the picture script |
| model/ | the Verilog-A model of clevra_pa |
| benches/ | the ngspice decks that signoff runs, with the shared tile fixture |
| clevra/ | the Python measurements that the benches call, the model fit, and the datasheet's plots, tables and Touchstone writer |
| tables/ | npn13G2 unit and switch MOSFET tables, with their generator |
| tests/ | tests of the measurements, test inputs in cases/, planted faults in faults/ |
| signoff/ | the two sign-off configurations (clevra.toml, every row; clevra_core.toml, the drawn core), the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table, notes on each design failure met, and in attempts/ the records of the design attempts at targets still missed |
