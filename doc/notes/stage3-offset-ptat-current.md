# Stage 3 emitter offset at the PTAT unit current

## Seen

With the tile's reference currents proportional to absolute temperature,
`signoff sim signoff/clevra.toml sparam --corner slow_hot --samples 0` on the
extracted core gives ic3 = 30.51 mA in the 36 units, 0.848 mA a unit. The
offset ladder of `make layout` had assumed 0.70 mA. At 0.848 mA it prints a
worst unit offset of -0.505 mV (upper row, cell 1 of 20), above the 0.5 mV
limit. The drawing is that of the redrawn E pins (worst -0.417 mV at 0.70 mA).

## Cause

The offset is negative, so the units beside the left end strap sit below the
references and run above their share. The references sit under the C3 strap,
where both bars are TopMetal1 alone, and the printed ladder joins the centre
strap to the bars at one cell (cell 8). It also counts every rail step
beside a cell whose Metal4 segment comes within 1.7 um of a gap as
TopMetal1 alone, so the steps on both sides of that landing are TopMetal1
only. As drawn, the bars' TopMetal2 runs unbroken from 367 to 384 um
under the 14 um centre strap (367 to 381 um).

## Trials

The figures below come from the ladder of layout/estimates.py at 0.848 mA a
unit and slow_hot metals, fed with the drawn geometry of `make layout` and
one change at a time. None of the changes was drawn. The last three lines
use a copy of the ladder modified for the change, because the printed one
takes the centre strap at E3_STRAP and at one cell.

| Change | Worst offset (mV) |
|---|---|
| As drawn | -0.505 |
| Centre strap one pitch left | -0.572 |
| Centre strap one pitch right | -0.418 |
| TopMetal2 removed over cells 1 and 2 of the upper bar | -0.492 |
| Bar 1 um deeper, more cuts in every tap | -0.514 |
| Centre strap 20 um wide | -0.452 |
| Bars' TopMetal2 kept from cell 7 to cell 9 | -0.453 |
| Centre strap joined at cells 7, 8 and 9 | -0.418 |

The printed E3 return is 11.28 pH as drawn, 12.43 pH with the centre strap
one pitch left and 10.45 pH one pitch right.

More metal or more taps at the left end lower the first units further. The
centre strap cannot move right, because it must keep TopMetal2's 5 um space
for a long wide run from the C3 strap, and it cannot move left without
moving the M2 lead and Xrf3.

## Fix

I_UNIT is now 0.848 mA, so the ladder uses the unit current of the run
above. The printout's title line still reads 0.70 mA a unit, because it
gives the figure as text rather than from I_UNIT. The drawing is unchanged, because no change to the bars, taps or
straps alone brings the printed worst to 0.47 mV. The printed figure stays
at -0.505 mV until the ladder follows the drawn TopMetal2 at the centre
strap (about -0.42 to -0.45 mV by the trials), or until a wider centre
strap is drawn, which moves the M2 lead and Xrf3 left.
