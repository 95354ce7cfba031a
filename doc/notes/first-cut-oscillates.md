# First cut had 40 dB of gain and mu below 1

## Seen

The first netlist, with the series L-C networks sized for gain alone and no
resistive loss, gave S21 of 40 dB at 27 GHz and mu of -1.5 near 60 GHz and
0.4 near 8 GHz at typical (sparam, schematic).

## Cause

An npn13G2 unit at 0.75 mA has an fT of 282 GHz (tables/npn13g2_unit.md), so
each common-emitter stage has far more gain at 27 GHz than the chain needs.
With lossless coils between them the stages were only conditionally stable.

## Fix

Loss was added where it costs least output power: a series base resistor in
every unit of stages 1 and 3, an RC shunt at the first collector, shunt
feedback around stages 1 and 3 (the output stage's kept above 120 ohm, so that
it takes less than 0.3 dB of output power), and 2 kohm pin terminations that
damp both ports at low frequency. The networks were then sized together over
the five corners.
