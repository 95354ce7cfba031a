# Clevra

Clevra is a 27 GHz power amplifier hard macro on IHP SG13G2. It drives the
contactless chip-to-chip link between accelerator tiles from a 1.2 V supply
(1.08 to 1.32 V), and it has a power-down pin so that the link can idle
between bursts. The amplifier is three common-emitter stages of npn13G2 units,
each biased by its own current mirror with MOS power-down switches, with series
coupling and shunt chokes between the stages and a near quarter-wave line that
transforms 50 ohm to the output stage's 7 ohm load line.

This tree holds the first cut on transistors. The core is not drawn yet, so
every figure below comes from the schematic with estimated wire loads.

## 1. Block diagram

The signal path is shown below. Coils (L) and lines (TL) are lumped models
outside the drawn core. Everything else is inside clevra_core.

```
                                   VD                       VD                       VCC
                                    |                        |                        |
                                   Lc1                      Lc2                      Lc3
                                    |                        |                        |
RFIN --+-- TLin --INL--Cc1--+--Q1--C1--Ls1--M1--Cc2--+--Q2--C2--Ls2--M2--Cc3--+--Q3--C3-- TLout --OUTL--+--Cb3-- RFOUT
       |                    |                        |                        |                         |
      Cin                 BIAS1                    BIAS2                    BIAS3                     Cout
      GND               IREF1 PD                 IREF2 PD                 IREF3 PD                     GND
```

The coupling capacitors Cc1 to Cc3 are split into one cap_cmim per unit, so
that each unit keeps its own base ballast. VD is the drivers' supply, filtered
from VCC inside the core.

## 2. Pins

The macro clevra_pa has the pins below, in this order.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked inside, 2 kohm to GND |
| RFOUT | RF output | 50 ohm, DC-blocked inside, 2 kohm to GND |
| VCC | supply | 1.08 to 1.32 V |
| GND | ground | emitters, substrate, RF ground |
| IREF1, IREF2, IREF3 | current input | 0.75, 1.5 and 3.0 mA into the pin when enabled |
| PD | CMOS input | high (VCC) powers down, low enables |

## 3. Results

The table below gives every row of the specification from one whole run of
`signoff run signoff/clevra.toml` on this tree, at the five corners and over 8
fixed mismatch seeds at typical. Every figure comes from the schematic with
estimated wire loads, since the core is not drawn yet. The worst figure is the
one nearest its limit, with the corner or sample where it fell.

| Row | Limit | Typical | Worst (where) | Status |
|---|---|---|---|---|
| s21_27g | >= 10 dB | 19.35 dB | 15.53 dB (slow_hot) | met |
| s21_band | >= 7 dB | 18.81 dB | 14.81 dB (slow_hot) | met |
| s11_band | <= -7 dB | -10.82 dB | -10.40 dB (slow_hot) | met |
| s22_band | <= -5 dB | -8.25 dB | -7.41 dB (slow_hot) | met |
| mu | > 1 | 1.052 | 1.048 (slow_hot) | met |
| op1db | >= 4 dBm | 6.43 dBm | 4.07 dBm (slow_hot) | met, 0.07 dB of margin |
| vce_peak | <= 1.6 V | 1.365 V | 1.544 V (fast_hot) | met |
| startup | <= 1 mV | 0.0008 mV | 0.0015 mV (fast_cold) | met |
| wakeup | <= 50 ns | 5.7 ns | 6.8 ns (slow_cold) | met |
| pd_current | <= 2 uA | held at 85 C only | 0.79 uA (fast_hot) | met |
| quiescent | <= 60 mW | 50.3 mW | 50.3 mW (typical) | met |
| function_typical | >= 10 dB | 19.1 dB | 19.1 dB (typical) | met |
| function | >= 10 dB | 19.1 dB | 15.3 dB (slow_hot) | met |
| model_gain | <= 0.5 dB | not measured | | open, the model is not built |
| s21_27g_mismatch | >= 10 dB | 18.86 to 20.07 dB | 18.86 dB (sample 3) | met |
| op1db_mismatch | >= 4 dBm | 5.93 to 6.94 dBm | 5.93 dBm (sample 3) | met |
| vce_peak_mismatch | <= 1.6 V | 1.354 to 1.376 V | 1.376 V (sample 2) | met |
| quiescent_mismatch | <= 60 mW | 47.0 to 53.5 mW | 53.5 mW (sample 5) | met |
| pae (stretch) | >= 12 % | 6.7 % | 6.7 % (typical) | missed, gates nothing |
| op1db_stretch (stretch) | >= 7 dBm | 6.43 dBm | 6.43 dBm (typical) | missed, gates nothing |

The slow_hot corner sets the margin of most rows, because its gain is 4 dB
below typical and its 1-dB point comes at about the same input power. The
model row and the parts not built yet are listed in signoff/pending, and the
design failures met so far are noted under doc/notes/.

## 4. Building and checking

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the Python environment, runs every bench once at the typical corner (nominal, no mismatch) and prints the results table |
| `make check` | runs the tests, prints signoff/pending, then runs `signoff run` on each configuration in signoff/, whole |
| `make tables` | rebuilds the device tables in tables/ |

The project needs `signoff`, the sign-off tool that is installed on the
machine (`signoff help`), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT,
and Python 3.11. The Python packages are numpy, scipy, scikit-rf, matplotlib,
gdstk and pytest, installed into .venv by `make`. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

CI (.ci/run) installs the system packages it uses and calls `make check`.
A whole CI run on a clean clone took 14 to 15 minutes of wall time on this
machine's 8 cores (three runs) and 86 to 88 minutes of CPU time, almost all of
it the sign-off run (12 minutes for the specification rows, 2 minutes for the
planted fault).
A 2-core machine was not tried; the CPU time suggests about 45 minutes there.

## 5. Tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: clevra_stage1 to clevra_stage3, clevra_core, clevra_coil, clevra_line, clevra_pa |
| benches/ | the ngspice decks that signoff runs, with the shared tile fixture |
| clevra/ | the Python measurements that the benches call |
| tables/ | npn13G2 unit and switch MOSFET tables, with their generator |
| tests/ | tests of the measurements, test inputs in cases/, planted faults in faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, and notes on each design failure met |
