# Operating points of clevra_pc take up to 20 s each

## Seen

A compress run of clevra_pc at typical (schematic with estimated wire loads,
commit 1183ff5) took 178 s against 92 s for clevra_pa on its extracted core.
The run's three operating points (the trim's, the figures' and the
transient's) took 64 s of it, against 12 s for clevra_pa's. Every one ended
in ngspice's dynamic gmin stepping.

## Cause

The time is the gmin stepping's path, and it is chaotic. The same deck with
the drivers' switches drawn at 34 fingers in place of 35 solved its three
operating points in 6.8 s, at 36 fingers in 46 s, and at L = 0.29 or
0.31 um in 10 and 14 s. At the other corners the unchanged deck took from
8 s (fast_cold) to 78 s (slow_hot).

## Tried

Each trial changed one option of the same deck at typical, slow_hot,
slow_cold and fast_cold, and none was faster at every corner:

| Trial | typical (s) | slow_hot (s) | slow_cold (s) | fast_cold (s) |
|---|---|---|---|---|
| as run (itl1 = 3000) | 64 | 78 | 8 | 8 |
| itl1 = 100 | 65 | 85 | 11 | |
| gminsteps = 10 | 58 | 53 | 27 | 88 |
| gminsteps = 0 (source stepping) | 15 | 11 | 67 | 56 |
| .nodeset of the four bias nodes and IREF pins | 9 | 31 | 175 | 10 |
| rshunt = 1e9 | 4 | 82 | | |
| the fixture's master ramp ending at 0.9 VCC | 17 | 71 | 127 | 20 |
| without KLU | 9 | 39 | | |

The direct Newton solve (without noopiter) fails here as on clevra_pa's
extracted core and only adds to the time.

## Decision

The options stay as clevra_pa's, because no trial holds at every corner, and
the variant's run set is sized from measured run times instead
(README section 6). None of the trials bounded the iterations of each gmin
step (itl2), which both configurations now set to 100, because the time was
spent in gmin steps that ran out of 3000 iterations
(doc/notes/op-gmin-step-limit.md).

A trial read the compress deck's fixture figures at its transient's first
point, which is the trimmed operating point, in place of solving that point
once more before the transient. clevra_pc's compress run at typical then
took 105 s of CPU time against 129 s, with every figure of both macros'
runs at typical unchanged. In the CI run of commit 663a5cf, though, the
transient's operating point of clevra_pa's mismatch seed 7 at fast_hot
failed (gmin and source stepping, then the transient fallback), where the
solve before it had always converged, so the deck solves the point before
the transient again.
