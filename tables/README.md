# Device tables

The stages are sized from generated tables of kit devices. npn13g2_unit.md gives the Nx = 1 npn13G2 unit against collector current, and switch_mos.md gives the on-resistance and off-leakage of the low-voltage MOSFETs used as power-down switches. source_mos.md gives the smallest 1:1 sg13_lv_pmos mirror that still feeds an IREF pin as a current source at slow_cold, and its pin capacitance, so that the pins can be driven from the least capacitive source that a tile could use. All three come from the kit's ngspice models through tables/generate.py, and none is edited by hand. A fourth table, coils.md, gives the TopMetal2 winding of each coil of clevra_pa for its inductance and worst direct current, from the modified Wheeler expression and the kit's sheet resistance, temperature coefficient and current density (tables/coils.py, no simulation).

## 1. Tables

The generated files and the decks that they come from are listed below.

| File | Contents | Deck |
|---|---|---|
| npn13g2_unit.md | Vbe, beta, gm/Ic, fT and Cin of one unit, with a summary at 0.75 mA | unit_sweep.sp |
| switch_mos.md | on-resistance (ohm um) and off-leakage (pA/um) of sg13_lv_pmos and sg13_lv_nmos | switch_sweep.sp |
| source_mos.md | W, Vsg, current ratio, mirror ratio and pin capacitance of the smallest IREF pin source at each L, and of the test fixture's mirrors | source_sweep.sp |
| coils.md | winding, outer size, DC resistance and current ratio of every coil of clevra_pa | none, tables/coils.py computes it |

## 2. Conditions

Every combination of the values below is simulated. One ngspice run covers one corner at one temperature, for the switches one length and finger width, and for the IREF sources one pin current and length over a list of finger counts.

| Quantity | npn13G2 unit | Switch MOSFETs | IREF sources |
|---|---|---|---|
| Corners | hbt_typ, hbt_wcs, hbt_bcs | mos_tt, mos_ss, mos_ff | mos_ss |
| Temperature | -20, 27, 85 C | -20, 27, 85 C | -20 C |
| Bias | Ic of 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0 and 3.0 mA at Vce = 1.2 V | VCC of 1.08, 1.2 and 1.32 V, leakage at 1.32 V | 1.5 and 3.0 mA at 0.15 V below VCC = 1.08 V, and 0.35 V below VCC for the current ratio |
| Device | npn13G2, Nx = 1, bn at ground, self-heating on | one finger of 10 um at L = 0.13 or 0.3 um, AS, AD, PS and PD for 0.34 um of diffusion | 1:1 sg13_lv_pmos mirror at L = 0.4 to 1.0 um in 0.1 um steps, ng fingers of 10 um, the kit's default junctions |

## 3. Method

The unit's base is driven by a current source, and a secant search on log Ib against log Ic sets it until Ic is within 0.001 % of the target. Single-frequency AC runs at that bias, with the collector AC-shorted, give gm from |y21| at 1 GHz, fT from |h21| times 10 GHz and Cin from Im(y11) at 10 GHz. The 1 GHz point lies above the thermal pole of the unit. In a separate run at hbt_typ, 27 C and 0.75 mA, |y21| was flat to within 0.1 % from 0.3 to 10 GHz and 13 % lower at 1 MHz, where self-heating follows the signal.

The PMOS series switch has its source at the 0.93 V IREF pin, its drain 20 mV lower, its gate at 0 and its body at VCC. The model's current per um of width falls on wide fingers, so the table is made at the 10 um finger that the series switches are drawn with. The NMOS shunt has its gate at VCC and 20 mV on its drain. Off-leakage is the drain current at Vgs = 0 and |Vds| = 1.32 V. The decks set reltol = 1e-6, and the switch deck sets abstol = 1e-18 A because the cold leakage is only a few pA.

An IREF source is two sg13_lv_pmos devices on the same gate, one with its drain held 0.15 V and one 0.35 V below VCC. A current-controlled current source feeds the first drain current into the gate node against an ideal source of the pin current, so the operating point itself puts the gate where that drain carries the pin current. The current ratio is the second drain current over the first. A separate 1:1 mirror, with its master diode on the pin current and its output drain held 0.15 V below VCC, gives the mirror ratio and, from a single-frequency AC run at 1 GHz, the pin capacitance. The finger count is changed between operating points by alterparam and reset, so one run covers a whole list.

The search steps from 200 to 6000 um in steps of 100 um. A second run then covers every finger count from the last width that fails to the first that passes, and the table gives the smallest that passes. The generator requires the ratio to fall at every step of both runs, so no narrower width passes. The test fixture's mirrors (200 and 400 fingers at L = 1 um) are run at their own width only.

The pin capacitance depends on frequency, because the pin couples through the output's gate-drain capacitance into the gate node that it shares with the master, and the output turns that node's voltage into drain current. In a separate run of the tabled sources from 10 MHz to 10 GHz, the 1.5 mA source at L = 0.6 um (83 fingers) had 1.24 pF at 10 MHz, 1.21 pF at 100 MHz, 0.67 pF at 1 GHz and 0.58 pF at 10 GHz, and 0.73 pF at every frequency with its gate on an ideal source instead. The L = 0.5 um source has the least capacitance of the seven lengths at 10 MHz, 100 MHz and 10 GHz at both pin currents (1.14 pF at 10 MHz for 1.5 mA), and lies within 0.2 % of L = 0.6 um at 1 GHz. The test fixture's 2000 um mirror had 2.78 pF at 10 MHz.

A run fails, and no table is written, on any of the following:

- an ngspice error, a non-zero exit, or a run longer than 120 s
- any warning, except a singular matrix inside a dynamic gmin stepping that completes
- source stepping, a failed stepping, or the transient operating-point fallback
- an analysis at a temperature other than the one asked for
- a missing, repeated, garbled or non-numeric result line
- a base search that did not converge, or an AC run at the wrong frequency
- a switch current that flows the wrong way
- an IREF source whose held current is not the pin current, whose gate is above VCC, whose output current falls from 0.15 to 0.35 V, or whose pin capacitance is not positive
- a current ratio that rises with W, or a search whose narrowest width already passes or whose widest still fails

At 85 C (hbt_wcs) and at -20 C (hbt_bcs), some of the unit's operating points are found by gmin stepping after a direct Newton solve fails. Each table states how many. One point was solved both ways in a separate run (hbt_wcs, 85 C, Ib = 1.6 uA), and the two results agreed to within 1e-7.

## 4. Regeneration

The tables are regenerated with `make tables`, which runs `.venv/bin/python tables/generate.py` and then `.venv/bin/python tables/coils.py`. It needs ngspice on PATH and the kit under $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT defaults to /opt/pdk, and may also point at the kit itself). The filled decks, the per-corner headers, the .spiceinit (OSDI files, one thread per run) and the logs go to build/tables/. The 57 runs go two at a time (WORKERS in tables/generate.py). Run one at a time, they took 25 s on this machine, 20 s of it in the 30 IREF source runs.

The generator's own checks are run with `.venv/bin/python -m pytest -q tables`, and `make test` runs them with the tests under tests/.
