# Floorplan of clevra_pc: the series coils cannot span their pins

## Seen

The floorplan of layout/pc_floorplan.py places clevra_pa's drawn blocks for
clevra_pc, with each driver row at twice the cells and clevra_pa's gaps. Its
series wiring and wire loads went into spice/clevra_pc.sp and
spice/clevra_pc_core.sp, and sparam at typical (schematic with estimated wire
loads) then gave S21 of 20.73 dB at 27 GHz against 20.31 dB with the earlier
placeholders, with the passband still peaking at 24.5 GHz. The estimates
themselves do not move the passband.

The same floorplan puts the C1 pin 158 um from the M1 pin and the C2 pin
167 um from the arrays' M2 leads. The macro joins them with Ls1 of 20 pH and
Ls2 of 5 pH, while a 5 um TopMetal2 route of those lengths is 133 and 141 pH
by Grover's formula. With Ls1 and Ls2 set to 133 and 141 pH in a copy of
spice/clevra_pc.sp, the same sparam run gave 12.72 dB at 27 GHz and 11.18 dB
at the band's low point, and the passband peaked at 18.2 GHz.

## Cause

Each driver's collector pin sits beside the lead at the centre of its row
(layout/arrays.py), and each array's M2 lead near the centre of stage 3, so
the span from one stage's collector to the next stage's feed grows with half
of each row. A lumped coil joins its two pins with no length of its own, so
no run sees the route.

clevra_pa is drawn the same way: its Ls1 of 40 pH and Ls2 of 10 pH span the
85 um from C1 to M1 and the 118 um from C2 to M2, routes of 61 and 92 pH.
With those in a copy of spice/clevra_pa.sp, sparam at typical on the
extracted core gave S21 of 17.79 dB at 27 GHz against 18.61 dB, and the
peak moved from 24.3 to 22.5 GHz.

## Proposed fix

Carry each series coil as the route that joins its pins, from the floorplan,
and shorten the routes before the networks are re-centred on 27 GHz. The
doubled drivers can be drawn as two mirrored rows of clevra_pa's length that
share one feed, as stage 3 is, which brings each span back to about
clevra_pa's. A collector pin at the end of its row nearest the next stage
shortens the span further, at the cost of a longer collector bus.

The schematic also puts the Metal5 plate of Ciso (its MINUS terminal) on
C3B, so C3B carries 9.6 fF more than C3A in the floorplan's wire loads.
Ciso turned, with its plate on the node between it and Riso, would load the
two arrays alike.

The figures of this note come from signoff sim runs of sparam at typical on
the decks of commit 0a839ef, and from copies of them with only the two
series coils changed.

## Decision

Both macros keep their lumped series coils for now, so that clevra_pc is
judged by the same convention as clevra_pa's signed-off core, and the spans
stay open in signoff/pending (series_coil_spans) until the cores are drawn
again with the routes as their series coils. A trial that carried the
routes in clevra_pc and restored each interstage's series reactance at
27 GHz with series cap_cmim (0.31 pF before stage 2, 0.13 pF before each
array) peaked at 22 to 24.5 GHz with 14.4 to 15.6 dB at 27 GHz over four
choke and capacitor sets at typical, so the networks need more than one
element changed.
