# Supply sweep operating point at 1.14 V

## Seen

`make supply-sweep` of commit 55bbe04 runs the sparam bench at typical on
the extracted core at 1.08, 1.14, 1.20, 1.26 and 1.32 V. At 1.14 V the
first operating point of the deck, the fixture's trim, did not converge:
dynamic gmin stepping, true gmin stepping and source stepping failed, and
ngspice's transient operating point failed with a time step too small, so
every later analysis ran from no solution. The log warns of a singular
matrix at the noise node of a PSP PMOS of the PD buffer and of the core.
The four other supplies converged with no fallback, and so did every
operating point of the CI run of the same commit. `make datasheet` refuses
a run whose operating point came from the transient fallback, and stopped.

## Tried

The same deck, run alone by ngspice, with itl2 at 20, 50, 200 and 3000 in
place of the sign-off's 100, and with noopiter removed, failed the same
way in its first operating point.

## Cause

The failure is the simulator's, not a second state of the circuit. The
review of the redrawn core (Design review of the Clevra plan, section 9)
ran sparam at 1.13 and 1.15 V, and both converged. A supply ramp to 1.14 V from power-down
settled midway between the states at 1.08 and 1.20 V, within 0.05 mA and
0.5 mV, with no second state. Why ngspice's stepping fails at exactly that
supply was not found.

## Fix

The second point of the sweep is moved to 1.15 V, in the Makefile's
SUPPLY_LEVELS and in clevra/characteristics.py, and both say why. The
make supply-sweep run of commit e5ada4c, with the tile's references
proportional to absolute temperature in the tree, converged at every
supply with no transient fallback. `clevra.characteristics` accepts the
run and writes the table below, S21 at 27 GHz rising by 0.36 dB from
1.08 to 1.32 V on the extracted core.

| Supply (V) | VCC pin (V) | S21 at 27 GHz (dB) | S11 in band, worst (dB) | S22 in band, worst (dB) | Lc1 + Lc2 + Lc3 (mA) |
|---|---|---|---|---|---|
| 1.08 | 1.080 | 17.90 | -9.81 | -7.78 | 40.1 |
| 1.15 | 1.150 | 18.02 | -9.83 | -7.73 | 40.5 |
| 1.20 | 1.200 | 18.09 | -9.83 | -7.70 | 40.8 |
| 1.26 | 1.260 | 18.18 | -9.84 | -7.67 | 41.1 |
| 1.32 | 1.320 | 18.27 | -9.85 | -7.64 | 41.4 |

The datasheet's table is rewritten by `make datasheet` from the sweep
that runs beside the final sign-off run.
