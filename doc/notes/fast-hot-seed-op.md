# Operating point failed on one mismatch seed at fast_hot

## Seen

compress over 8 fixed seeds at fast_hot (`signoff sim signoff/clevra.toml
compress --corner fast_hot --samples 8`, extracted core of commit 69ad72d)
stopped on seed 4 with "Transient op failed, timestep too small" before the
transient began, so vce_peak_mismatch was not measured. The nominal run and
the other seven seeds ran.

## Cause

The operating point of the extracted core is found by gmin stepping after
the first Newton solve meets a singular matrix at a base node. On that seed
each gmin step ran out of the default DC iteration limits while the HBT
self-heating nodes moved, the self-heating model met a NaN, and source
stepping and the transient fallback failed after it. An operating-point run
of the same deck finished its dynamic gmin stepping with itl1 and itl2 at
1000, and also with gmin at 1e-11 S.

The ruggedness deck then failed the same way at fast_hot on every phase
with itl1 and itl2 at 1000 (make ruggedness of commit a52380f), although its
circuit differs from compress only in the load. Its operating point came out
with the limits at 3000, with gmin at 1e-11 S, or with a 1 Gohm shunt at
every node, and failed with gmin at 1e-11 S and 20 gmin steps, so the gmin
stepping path of this netlist is fragile.

## Fix

Both configurations set itl1=3000 and itl2=3000 in their simulator options.
They raise only the iteration limits of the DC solve, so a solution found
with the defaults is unchanged. With them, the operating point of every
deck that signoff sim had written for this design and two of its faults
converged with no transient fallback, run as an operating point alone: 59
decks of sparam, compress, supply, startup, wakeup and burst, among them
8 seeds of compress at slow_hot and at fast_hot and 14 seeds of supply. A larger gmin or a
shunt at every node would also have converged, but both add leakage to the
power-down current.

Both configurations now bound each gmin step at 100 iterations (itl2), and
keep itl1 at 3000 (doc/notes/op-gmin-step-limit.md). With noopiter the
direct Newton solve that failed here is skipped, and the operating points of
seeds 4 and 7 at fast_hot converge at that bound, seed 7 by true gmin
stepping.
