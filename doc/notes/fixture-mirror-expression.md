# A mirror sized by an expression stopped an operating point

## Seen

In the CI run of commit 663a5cf, clevra_pa's enable bench at fast_hot
stopped at the start of its modes run. Dynamic gmin stepping, true gmin
stepping and source stepping each failed, and so did the transient
fallback. Commit bd92943 ran the same run on the same extracted core to
the end, with enable_peak 1.4676 V.

## Cause

To serve both macros, benches/fixture.sp had written the width and finger
count of the tile's first two mirrors as expressions of the corner
parameter combined (w={refw1}, ng={refw1/10u}), where clevra_pa's deck had
held w=2000u and ng=200. Runs with the older enable deck, or with the older
fixture_trim.sp and fixture_figures.sp, still stopped. With only fixture.sp
and references.sp of commit bd92943 the run went through, and with only the
two mirror lines written out again as numbers it went through as well. The
operating points of these decks end in gmin stepping whose path is chaotic
(doc/notes/pc-operating-point.md), and the mirror lines as expressions were
enough to send the modes run's start down another one.

## Fix

Each macro's mirrors are written out as numbers, one set for each side of
`.if (combined == 1)`. The run then gave enable_peak 1.4676 V at fast_hot,
as at commit bd92943.
