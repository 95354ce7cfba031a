# VD resistor drawn 40 um wide shorted VCC, VD and GND

## Seen

With the VD resistor first drawn as an rppd of w = 40 um and l = 1.655 um
(12.5 ohm, for 117 contacts a side), `make layout` passed, but `signoff run
signoff/clevra_core.toml` failed extraction and LVS: the ports VCC and VD,
and VCC and GND, were one net with the substrate.

## Cause

The resistor's end stacks run from Metal1 to TopMetal1 across its whole
width, so at 40 um they reached x + 38 um of their place, over the Metal5
strap at x + 30 to 33 um that grounds the bottom plate of the 27 GHz
capacitor above. Both stacks met that strap on Metal5. The rsil before it
was 31 um wide and ended short of the strap.

## Fix

The rppd is 31 um wide, as the rsil was, with l = 1.22 um for the same
12.5 ohm. Its 91 contacts a side carry the drivers' 18.8 mA at 0.69 of
their limit (`make layout`), and the drawing passes DRC, LVS and
extraction.
