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
`signoff run signoff/clevra.toml`, the CI run of commit b20f93d on a clean
clone, at the five corners, with 8 fixed mismatch seeds at the corners where
each mismatch row is worst (slow_hot for S21 and OP1dB, fast_hot and
fast_cold for the collector peak, typical for the quiescent power). Every figure of that run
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
| s21_27g | >= 10 dB | 18.64 dB | 15.09 dB (slow_hot) | 5.09 dB | met |
| s21_band | >= 7 dB | 17.73 dB | 13.92 dB (slow_hot) | 6.92 dB | met |
| s11_band | <= -7 dB | -12.09 dB | -10.46 dB (slow_hot) | 3.46 dB | met |
| s22_band | <= -5 dB | -8.86 dB | -8.21 dB (fast_hot) | 3.21 dB | met |
| mu | > 1 | 1.053 | 1.048 (slow_hot) | 0.048 | met |
| op1db | >= 4 dBm | 7.44 dBm | 4.88 dBm (slow_hot) | 0.88 dB | met |
| vce_peak | <= 1.6 V | 1.344 V | 1.551 V (fast_cold) | 49 mV | met |
| startup | <= 1 mV | 0.0009 mV | 0.0022 mV (fast_hot) | 1.0 mV | met |
| wakeup | <= 50 ns | 7.37 ns | 10.30 ns (slow_cold) | 39.7 ns | met |
| pd_current | <= 2 uA | held at 85 C only | 0.053 uA (slow_hot) | 1.95 uA | met |
| quiescent | <= 60 mW | 53.7 mW | 53.7 mW (typical) | 6.3 mW | met |
| function_typical | >= 10 dB | 18.41 dB | 18.41 dB (typical) | 8.41 dB | met |
| function | >= 10 dB | 18.41 dB | 14.85 dB (slow_hot) | 4.85 dB | met |
| model_gain | <= 0.5 dB | 0.046 dB | 0.105 dB (fast_cold) | 0.39 dB | met |
| s21_27g_mismatch | >= 10 dB | held at slow_hot | 15.00 dB (slow_hot, sample 2) | 5.00 dB | met |
| op1db_mismatch | >= 4 dBm | held at slow_hot | 4.72 dBm (slow_hot, sample 2) | 0.72 dB | met |
| vce_peak_mismatch | <= 1.6 V | held at fast_hot and fast_cold | 1.562 V (fast_cold, sample 7) | 38 mV | met |
| quiescent_mismatch | <= 60 mW | 51.2 to 58.1 mW | 58.1 mW (sample 4) | 1.9 mW | met |
| pae (stretch) | >= 12 % | 8.5 % | 8.5 % (typical) | -3.5 % | missed, gates nothing |
| op1db_stretch (stretch) | >= 7 dBm | 7.44 dBm | 7.44 dBm (typical) | 0.44 dB | met, gates nothing |

The slow_hot corner sets the margin of most rows, because its gain is 3.5 dB
below typical. OP1dB there is 4.88 dBm nominal and 4.72 to 5.35 dBm over the
8 seeds, with stage 1 on 2 reference units and both drivers enlarged for it
(doc/notes/slow-hot-op1db-mismatch.md). The collector peak is highest at
fast_cold, where the choke winding's drop is lowest, and the drop resistor
at VO keeps it 49 mV under its limit (doc/notes/output-choke-winding.md).
Over the seeds the output collector peaks at 1.512 to 1.525 V at fast_hot
and 1.548 to 1.562 V at fast_cold, so the plan's 1.56 V target is missed by
2 mV on one seed at fast_cold. The quiescent power over mismatch keeps
1.9 mW under its limit, and misses the plan's 57 mW target on two seeds.
The plan's 5 dBm at slow_hot and the 57 mW target were each tried three
times without a change that kept the other rows (doc/attempts/), so the
design stays as it was. The wake-up is timed from the PD
command, the buffer's input edge, to the last entry into the 1 dB band
around the gain before PD was asserted, after 1 us of power-down with the
tone off, and the run goes on 100 ns after the enable. The model's gain
error is the worst difference on drive steps that the fit did not see, from
small signal to the transistors' 1-dB input. The 27 GHz transients run in
0.5 ps steps, where OP1dB and the collector peak agree with 0.25 ps
(doc/notes/transient-step.md).

The compress bench also prints each driver's collector peak against its own
emitter port at the 1-dB input (vce1_peak_v and vce2_peak_v). In the same
run stage 2's collector peaks at 1.625 V at fast_hot and 1.636 V at
fast_cold, and at 1.622 to 1.650 V over the seeds of both fast corners.
That is above the 1.6 V that holds for every npn13G2, so the drivers'
collectors are not within their limit at the fast corners. No row judges
them yet, and the item stands open in signoff/pending. Stage 1's collector
peaks at 1.451 V at most.

Past the 1-dB input the compress bench steps on to 4 dBm, at least 10 dB
past every corner's 1-dB input, and compress prints the available input at
which the first collector reaches 1.6 V against its emitter
(pin_vce_limit_dbm), its stage (vce_limit_stage), its distance past the
1-dB input (vce_limit_past_db) and each choke's DC current there
(ilc1_limit_ma to ilc3_limit_ma). A corner at which no collector reaches
1.6 V prints vce_limit_found = 0 and the top of its drive (pin_top_dbm).
The datasheet's input rating is the least of these inputs over the corners.
In compress on the extracted core of commit 8a110e8 at each corner, stage 2
reaches 1.6 V first at the fast corners, at -12.27 dBm at fast_cold and
-8.65 dBm at fast_hot, 0.88 and 0.62 dB below their 1-dB inputs, so the
rating of -12.27 dBm misses its target of 2 dB above each fast corner's
1-dB input (doc/notes/input-rating.md).

In the same CI run, signoff/clevra_core.toml ended in SIGNOFF PASS: no DRC
error, an LVS match, and S21 at 27 GHz of 15.09 to 21.31 dB on the extracted
core. Four faults are planted, each a patch under tests/faults that the
sign-off applies to a copy and, for the circuit faults, remakes the GDS
from. Every one is caught.

| Fault | Row that catches it | Figure with the fault |
|---|---|---|
| stage 3 series switch drawn as an NMOS | function_typical | burst gain -4.05 dB at typical |
| stage 2 feedback resistor drawn ten times as wide (110 ohm) | s21_27g | S21 7.02 to 12.31 dB, below 10 dB at 3 corners |
| stage 2 bias bypass drawn at ten times its value | wakeup | wake-up 51.9 to 76.3 ns at every corner |
| one stage 3 emitter strap short of the E3 bar | LVS, in signoff/clevra_core.toml | port E3 lacks one emitter |

The feedback fault moves the model's fitted gain from 18.54 dB to 9.95 dB at
typical (signoff sim of the model bench on a patched copy of commit 0b72291).
Into a 2:1 VSWR load at the fast corners' 50 ohm 1-dB drive the collector
peaks at up to 1.760 V (fast_cold, 225 degrees) and stays within 1.6 V at 9
of 16 phases. Of the VSWRs tried below 2:1, 1.2:1 still gives 1.603 V at
fast_cold and 225 degrees, and 1.1:1 keeps every phase of both corners
within 1.6 V (at most 1.578 V), so the datasheet rates the load at 1.1:1.
The rating is bounded by that grid, and that run read only the output
collector. These figures come from `make ruggedness` of commit 1b8f659 on
the extracted core (datasheet sections 3 and 11). With every collector
read, one phase at 1.1:1 (fast_cold, 225 degrees) puts stage 2 at 1.634 V,
so the rating does not hold for stage 2. No row of the specification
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
0.6 % of its current. Two DC paths are not simulated at all: the VCC feed to
the drop resistor (0.35 ohm) and the strap from the resistor to VO
(0.17 ohm). They add about 8.5 % to the drop, 12 mV at slow_hot without
drive, which the runs of section 3 leave out.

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
| `make ruggedness` | not in CI: drives RFOUT into a 2:1 VSWR load at eight phases at the 50 ohm 1-dB drive of fast_hot and fast_cold, on the extracted core, then at 1.2 and 1.1 VSWR until every phase keeps the collector of every stage within 1.6 V, records each phase in build/ruggedness/, prints each stage's collector peak and the output power of each phase and the load rating, and rewrites the datasheet's ruggedness tables |
| `make tables` | rebuilds the device tables in tables/ |

The project needs `signoff`, the sign-off tool that is installed on the
machine (`signoff help`), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenVAF for the model,
Python 3.11, and a Python with the klayout module in PYTHON_EXE for the kit's
PCells. The Python packages are numpy, scipy, scikit-rf, matplotlib,
gdstk and pytest, installed into .venv by `make`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

CI (.ci/run) installs the system packages it uses and calls `make check`.
The CI run of commit b20f93d on a clean clone, with an empty HOME, passed
in 121.2 minutes of wall time and 549 CPU-minutes of user time
(`/usr/bin/time -v bash .ci/run`) on this machine's 8 cores. For its first
53 minutes it shared the machine with two runs of `make ruggedness`, so
those figures are high, and they are not a measure of the design. The
tests took 2 minutes and the drawing 1.5 minutes. The specification rows
took 83 minutes, among them 29 compress runs, now with 8 seeds at fast_cold
as well as fast_hot, of 257 minutes' run time together. The three circuit
faults took 33 minutes, nearly all of it the bias bypass fault's five
wake-up runs, which signoff ran two at a time. The drawn core's
configuration took 3 minutes. That is over the 30-minute aim, and the
CPU time is over the 150 CPU-minutes that a 2-core machine allows. The
earlier clean-clone run of commit 57618cb, alone on the machine, took
29.9 minutes. A 2-core machine was not tried. `make` on a fresh clone of
commit ed1e2f9 with an empty HOME took 15.5 minutes of wall time and
54 CPU-minutes, with two runs of `make ruggedness` on the same machine.
`make ruggedness` of commit 1b8f659,
with its 2:1, 1.2:1 and 1.1:1 sweeps, took 145 minutes and 271 CPU-minutes
on the same machine, two runs at a time while other simulations shared it.
A pair of 20 ns phase runs took 4 to 5 minutes, so each VSWR tried adds
about 35 minutes.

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
