# Mode changes into 1.2:1 that stopped after the PD command

## Seen

In the reduced trial of make ruggedness (extracted core, fast_cold, seed 2,
1.2:1 at 225 degrees), the modes run of the enable deck with the ruggedness
load stopped at -10.8 dBm with a timestep too small at 13.886 ns, 2.9 ns
after the PD command. ngspice named the branch of the PD source. The same
run at -10.0, -10.9 and -11.0 dBm ran to its end.

With abstol at 1e-10 A the run stopped earlier, at 10.503 ns, on an
npn13G2 instance of the core, and with itl4 at 100 it stopped at the same
13.886 ns. With gmin at 1e-11 S, ten times the kit's, it ran to its end
and put C3 at 1.5903 V after the burst restart.

## Cause

Not found. The stop is a convergence failure of the simulator in the
turn-off under drive, not a property of the macro. The run one step below
gives the same peaks with either gmin.

## Fix

clevra.ruggedness runs a mode change run that stops on a timestep too small
once more with gmin at 1e-11 S, and records that gmin with the run. On
seed 2 at -10.9 dBm the raised gmin moved every run's highest collector by
at most 0.01 mV (C3 1.58598 V after the restart with both). A run that
fails for another reason, or stops again, still fails make ruggedness.

## A staircase that stopped with the raised gmin

In make ruggedness of commit 43a10bb the staircase at fast_hot into 1.5:1
at 180 degrees, from -6.5 dBm, stopped at 4.877 ns on an HBT of the core
with the kit's gmin and again with 1e-11 S, so the run had no rating for
1.5:1 and 2:1. Its deck ran to its end with rshunt at 1 Gohm, with or
without the raised gmin, and also with reltol 5e-5 or abstol 1e-11 A in
place of the shunt (ngspice on copies of the run's deck). A staircase's
retry now takes gmin at 1e-11 S and rshunt at 1 Gohm together, as every
enable run of the bench already has its shunt. The cause of the stop was
not found.
