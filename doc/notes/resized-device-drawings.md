# Resized ballast and switch drawings that did not extract

## Seen

Two drawings made for the quiescent power attempts
(doc/attempts/quiescent-mismatch.md) passed `make layout` but could not
be simulated extracted. With every stage 3 ballast drawn 15.31 um long (8
kohm) instead of 3.62 um, the extraction of `signoff sim signoff/clevra.toml
sparam --corner typical` on the working tree of commit 3de89c3 joined C3 to
the substrate's net, so that C3 was shorted to VCC, VO and GND. With the
series switches redrawn at 28, 28 and 56 fingers of 20 um instead of 10,
10 and 20 fingers of 55 um, the same bench's extraction joined source and
drain of some fingers, and the operating point failed.

## Cause

Not traced to a shape. The script places the unit cells and the switch
rows at fixed pitches, and the longer ballasts of the two mirrored stage
3 rows, like the narrower switch fingers, no longer fit the wiring drawn
around them. `make layout` checks current densities and emitter offsets,
not shorts between nets, so it passed both.

## Fix

None in this tree, because neither attempt was kept and the drawing is
as it was. A longer ballast needs the stage 3 unit pitch or its wiring
redrawn, and a new finger count needs the switch rows redrawn, before such
a change can be simulated. LVS in `signoff run signoff/clevra_core.toml`
is the check that catches such a short, and it was not run on either drawing.
