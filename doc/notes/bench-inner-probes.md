# sparam and compress could not run on the extracted core

## Seen

With the drawn core, every sparam run stopped with `RHS "v(xdut.xcore.x1.vb)"
invalid`, and compress would have stopped on its probe of one output unit's
collector current.

## Cause

The extracted core is one flat subcircuit whose inner nets are named x1_vb
and whose devices are renumbered. signoff maps a probe written against the
schematic only where the drawn cell is instantiated by the deck itself, and
here it sits one level down, inside clevra_pa.

## Fix

The benches read only the core's ports and the elements of clevra_pa.
sparam prints each IREF pin voltage, one on-switch from its bias node, in
place of the bias node itself, and compress reads the output array's current
on its collector bus outside the core, divided by its 36 units.
