# Emitter return pins that the tile can reach

## Seen

In the drawing of commit e5ada4c three E pins lay where the tile cannot
join them to its ground. On the top edge E1's left pin (61.5 to 71.5 um)
lay inside TLin's route from RFIN to INL and its right pin (94.3 to
104.3 um) where Lc1's winding can sit, E2's right pin (252.7 to 262.7 um)
where Lc2's winding can sit, and E3's right pin (459.5 to 473.5 um)
between C3 and VO, inside the spans of Lc3 and TLout. The decks carried
every link as a 10 um TopMetal2 strap of 3 pH and 10 mohm all the same, and
the route report checked only each element's own two pins.

## Cause

The pins were placed for the returns' inductance alone. Each driver's
emitter sheet reached the top edge over the whole row, and stage 3 returned
through a strap at each end of its array, with nothing to say that the
elements outside the core take the same edge.

## Rule

`make layout` now prints every pin that the tile joins to something other
than an element (E1, E2, E3, GND and VCC) and fails on one that an element
covers or one whose shape is not on the outline's edge. An element covers
the stretch of the edge that its least route takes between its pins, and a
coil also covers from the far end of its pin pair less its outer size to
the near end plus its outer size, because a winding can sit on either side
of its pins. Each E pin's link is a TopMetal2 strap 10 um out at the pin's
width, plus any run along the edge to a clear stretch, and the shapes of
one pin are taken in parallel. The rule now keeps the kit's TopMetal2
minimum space from every element and carries each link along its channel
(doc/notes/ground-link-routes.md).

## Fix

The pins are now as follows.

| Pin | Shapes on the top edge (um) | Change |
|---|---|---|
| E1 | 84.3 to 93.0 | one arm right of INL, whose lead sits 10 um left of the row's centre (INL 76.3 to 81.3) |
| E2 | 167.9 to 177.9, 206.7 to 216.7, 245.4 to 255.4 | three arms, the last ending 31.3 um left of C2's right end |
| E3 | 309.5 to 323.5, 367.0 to 381.0 | the left end strap and a new 14 um centre strap 5 um left of C3 |

The centre strap runs on TopMetal2 from the top edge down to the lower bar
and joins both bars near the array's centre. The right end strap stops at
the upper bar and only joins the two rows. The M2 lead and Xrf3 moved
16 um left, to leave room for the centre strap. With the left end strap
tied to the bars' Metal1 and Metal2, the first unit's emitter sat 0.65 mV
below the references, above the 0.5 mV limit, so the bars' Metal1 and
Metal2 now stop short of that strap (worst -0.417 mV).

## Figures

`make layout` of commit f649374 gave these returns and links (typical
sheet resistance, Grover's inductance), which spice/clevra_pa.sp carried
until E1's link was carried past Lc1's winding at 28.1 pH and 0.110 ohm
(doc/notes/ground-link-routes.md).

| Return | Bar to pin (pH, mohm) | Link (pH, mohm) | Carried (pH, mohm), was |
|---|---|---|---|
| E1 | 6.19, 58.1 | 2.60, 11.0 | 8.8, 69, was 6.4, 59 |
| E2 | 2.21, 28.6 | 0.87, 3.7 | 3.1, 32, was 4.7, 37 |
| E3 | 11.28, 23.2 | 1.12, 3.9 | 12.4, 27, was 13.4, 24 |

The moved feed point also changes INL (21.7 pH, was 20.3) and M2 (74.9 pH,
was 84.0). The figures below come from `signoff sim signoff/clevra.toml`
of sparam at typical and of compress at slow_hot and typical, nominal
(`--samples 0`), on the extracted core, once on a copy of the tree before
the change and once after it, both with the fixture's reference currents
rising with temperature.

| Figure | Before | After |
|---|---|---|
| S21 at 27 GHz, typical (dB) | 18.09 | 18.51 |
| S21 peak, typical (GHz) | 27.3 | 27.7 |
| S11 in band, worst, typical (dB) | -9.83 | -10.01 |
| S22 in band, worst, typical (dB) | -7.70 | -7.66 |
| mu, least, typical | 1.053 | 1.053 |
| OP1dB, slow_hot, nominal (dBm) | 5.89 | 6.14 |
| OP1dB, typical, nominal (dBm) | 7.12 | 7.41 |

The S21 peak stays inside 25.5 to 28.5 GHz, so the coils were not retuned.
The mismatch seeds were not run.
