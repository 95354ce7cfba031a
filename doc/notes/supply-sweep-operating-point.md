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

Not found. The supplies either side, 1.08 and 1.20 V, converged by dynamic
gmin stepping alone.

## Fix

None yet. The datasheet's table of gain against supply stays that of the
make supply-sweep run of commit c611a3e, the core drawn before each coil's
pins were brought side by side, and says so, and signoff/pending lists it
(supply_sweep).
