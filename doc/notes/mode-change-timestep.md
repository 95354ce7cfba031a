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
