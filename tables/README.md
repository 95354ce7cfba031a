# Device tables

The stages are sized from two generated tables of kit devices. npn13g2_unit.md gives the Nx = 1 npn13G2 unit against collector current, and switch_mos.md gives the on-resistance and off-leakage of the low-voltage MOSFETs used as power-down switches. Both come from the kit's ngspice models through tables/generate.py, and neither is edited by hand. A third table, coils.md, gives the TopMetal2 winding of each coil of clevra_pa for its inductance and worst direct current, from the modified Wheeler expression and the kit's sheet resistance, temperature coefficient and current density (tables/coils.py, no simulation).

## 1. Tables

The generated files and the decks that they come from are listed below.

| File | Contents | Deck |
|---|---|---|
| npn13g2_unit.md | Vbe, beta, gm/Ic, fT and Cin of one unit, with a summary at 0.75 mA | unit_sweep.sp |
| switch_mos.md | on-resistance (ohm um) and off-leakage (pA/um) of sg13_lv_pmos and sg13_lv_nmos | switch_sweep.sp |
| coils.md | winding, outer size, DC resistance and current ratio of every coil of clevra_pa | none, tables/coils.py computes it |

## 2. Conditions

Every combination of the values below is simulated. One ngspice run covers one corner at one temperature, and for the switches one length and finger width.

| Quantity | npn13G2 unit | Switch MOSFETs |
|---|---|---|
| Corners | hbt_typ, hbt_wcs, hbt_bcs | mos_tt, mos_ss, mos_ff |
| Temperature | -20, 27, 85 C | -20, 27, 85 C |
| Bias | Ic of 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0 and 3.0 mA at Vce = 1.2 V | VCC of 1.08, 1.2 and 1.32 V, leakage at 1.32 V |
| Device | npn13G2, Nx = 1, bn at ground, self-heating on | one finger of 10 um at L = 0.13 or 0.3 um, AS, AD, PS and PD for 0.34 um of diffusion |

## 3. Method

The unit's base is driven by a current source, and a secant search on log Ib against log Ic sets it until Ic is within 0.001 % of the target. Single-frequency AC runs at that bias, with the collector AC-shorted, give gm from |y21| at 1 GHz, fT from |h21| times 10 GHz and Cin from Im(y11) at 10 GHz. The 1 GHz point lies above the thermal pole of the unit. In a separate run at hbt_typ, 27 C and 0.75 mA, |y21| was flat to within 0.1 % from 0.3 to 10 GHz and 13 % lower at 1 MHz, where self-heating follows the signal.

The PMOS series switch has its source at the 0.93 V IREF pin, its drain 20 mV lower, its gate at 0 and its body at VCC. The model's current per um of width falls on wide fingers, so the table is made at the 10 um finger that the series switches are drawn with. The NMOS shunt has its gate at VCC and 20 mV on its drain. Off-leakage is the drain current at Vgs = 0 and |Vds| = 1.32 V. The decks set reltol = 1e-6, and the switch deck sets abstol = 1e-18 A because the cold leakage is only a few pA.

A run fails, and no table is written, on any of the following:

- an ngspice error, a non-zero exit, or a run longer than 120 s
- any warning, except a singular matrix inside a dynamic gmin stepping that completes
- source stepping, a failed stepping, or the transient operating-point fallback
- an analysis at a temperature other than the one asked for
- a missing, repeated, garbled or non-numeric result line
- a base search that did not converge, or an AC run at the wrong frequency
- a switch current that flows the wrong way

At 85 C (hbt_wcs) and at -20 C (hbt_bcs), some of the unit's operating points are found by gmin stepping after a direct Newton solve fails. Each table states how many. One point was solved both ways in a separate run (hbt_wcs, 85 C, Ib = 1.6 uA), and the two results agreed to within 1e-7.

## 4. Regeneration

The tables are regenerated with `make tables`, which runs `.venv/bin/python tables/generate.py` and then `.venv/bin/python tables/coils.py`. It needs ngspice on PATH and the kit under $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT defaults to /opt/pdk, and may also point at the kit itself). The filled decks, the per-corner headers, the .spiceinit (OSDI files, one thread per run) and the logs go to build/tables/. The 36 runs go two at a time and took 5 s in all on this machine.

The generator's own checks are run with `.venv/bin/python -m pytest -q tables`, and `make test` runs them with the tests under tests/.
