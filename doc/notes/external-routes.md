# External coils and the routes between their pins

## Seen

In the drawing of commit e5bf055 the series coils Ls1 (40 pH) and Ls2
(10 pH) joined pins 84.6 and 117.6 um apart on the top edge, and the driver
chokes Lc1 (230 pH) and Lc2 (110 pH) joined C1 and C2 to the only VD pin, on
the bottom edge, routes of about 570 and 670 um round the core. No part of
the decks could be built where the drawing put its pins, and no check said
so, because a lumped coil joins its pins with no length of its own.

## Cause

Each driver's collector port sat beside the base lead at the centre of its
row, and stage 3's base lead near its centre, so the span from a collector
to the next stage's feed held half of each row. VD came from the supply
block at the bottom, where its undamped capacitors were.

## Fix

Each driver's collector bus now runs past the end of its row to its port,
with the stage's VD pin on its other side, over a 5 pF capacitor (34.2 by
97.3 um, tall to fit between the rows) that is that choke's RF ground.
Stage 2's feed is fed from its left end through the stub of its feedback
resistor, and stage 3's feed keeps its feed point beside the collector
strap, from which a TopMetal2 lead runs over the feed, through a gap in the
left end strap's TopMetal2, up past the second VD capacitor and along the
top edge to M2. Each series coil's pins are now 2 um apart. The band is
72 um taller, for the capacitors, and the core is 581.0 by 436.5 um.

`make layout` reads the pins from the GDS, prints each external part's
least route between them beside its value, and fails where a part is
smaller than its route or a pin is missing. spice/clevra_pa.sp carries each
route in series with its part, and the longer collector buses and feeds
that the new ports need.

## Driver supplies

In the drawing of commit 551f244 the two VD capacitors and the supply block
were one net in the extraction, joined by a 203 um rise on the comb arm
(130.6 pH, 89 mohm) and a 147 um strap below the rows (111.7 pH, 202 mohm),
which no deck carried. The strap and the two undamped capacitors in series
form a loop near 9.5 GHz with a Q of about 33 from the strap's resistance.

Each driver now has its own filter in the band beside its pin (VD1 and VD2),
so that no strap joins the two supplies or a pin to its filter. Each node
holds its undamped 5 pF under the pin, a damped 5 pF beside it through its
own 3.2 ohm rsil, and its rppd (Xrvd1 37.8 ohm, Xrvd2 18.9 ohm, each 0.17 V
at its stage's quiescent current), and its two capacitors' plates meet on a
TopMetal1 bridge. The table below gives the TopMetal2 strap that brings VCC
from the pin along the comb bar and up to each resistor, as `make layout`
prints it. Each strap is in series with its resistor and is not carried.

| Strap | Length (um) | Width (um) | R (mohm) | L (pH) |
|---|---|---|---|---|
| VCC to Xrvd1 | 391.3 | 25.0 | 294.1 | 276.90 |
| VCC to Xrvd2 | 396.4 | 25.0 | 299.2 | 281.57 |

The VD1 and VD2 pin straps to their capacitors (13.6 um, 87.5 mohm,
4.58 pH each) stay carried in spice/clevra_pa.sp as lvd1, rvd1, lvd2 and
rvd2. The core stays 581.0 by 436.5 um.

With the new feeds stage 2's collector swings about 0.15 V less at the fast
corners, so both drops were then halved to 86 mV (Xrvd1 19.2 ohm, Xrvd2
9.5 ohm, commit 77f3ba0), which gave slow_hot's OP1dB 0.24 dB back (5.04
against 4.80 dBm, signoff sim compress of the extracted core), while every
collector stays within 1.528 V at both fast corners' 1-dB input, nominal and
over the 8 seeds (the compress runs of make ruggedness of commit 77f3ba0).
