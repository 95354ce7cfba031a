# Emitter return links along their drawable routes

## Seen

In the drawing of commit b2f759c the pin rule of layout/routes.py passed
E1 (84.3 to 94.3 um) 0.7 um from the left end of Lc1's winding reach
(95.0 um) and E2's right arm (246.7 to 256.7 um) 0.7 um from Lc2's
(257.4 um), both under the kit's TopMetal2 minimum space of 2.0 um (rule
TM2.b). E1's pin also lies in a channel between INL's pin (76.3 to 81.3 um)
and Lc1's winding, 13.7 um wide at the edge and 9.7 um once the minimum
space is kept from both. Lc1's winding reaches 41.1 um out from the edge,
so a ground 10 um out from E1 would sit inside that channel and join the
tile's ground only through it. The decks carried E1's link as a 10 um
strap of 2.60 pH and 11.0 mohm (le1 8.8 pH, re1 0.069 ohm).

## Cause

The rule checked only that a pin did not overlap an element, and the link
was taken as a strap to a ground 10 um out wherever the pin was clear, with
no look at what lies on either side of the strap.

## Fix

The rule now fails any pin that the tile joins closer than 2.0 um to an
element's pins, its route along the edge or its winding reach, and names
the nearest element first. Each E pin's link runs out from the edge
through the channel that the elements on either side leave, less the
minimum space from each. A coil reaches its outer size out from the edge,
and a line is taken to reach further than any coil, because its length
lies somewhere beyond its pins. A channel at least as wide as it is deep
holds a ground of the tile's own 10 um out, and the link stays a strap at
the pin's width. A narrower channel holds only the link, which runs at the
channel's width until it passes the lower side by the minimum space. A
narrow channel between two lines has no such side and fails. `make layout`
prints each shape's channel, depth and segments beside its link.

E1's arm and E2's last arm now end 43.1 and 31.3 um left of their
collector ports' right ends (ARM_REACH in layout/floorplan.py), the
winding's outer size plus the minimum space. The table below gives each
link as `make layout` of commit e94ae08 prints it. E1 keeps its pin, since
the stretch between TLin's route and Lc1's winding offers stage 1 no other
place, and its link is carried at its drawable route.

| Pin | Shapes (um) | Channel (um) | Depth (um) | Link | L (pH) | R (mohm) |
|---|---|---|---|---|---|---|
| E1 | 84.3 to 93.0 | 83.3 to 93.0 | 43.1 | 43.1 by 9.7 um past Lc1 | 21.66 | 48.9 |
| E2 | 167.9 to 177.9, 206.7 to 216.7, 245.4 to 255.4 | 161.2 to 255.4 | 31.3 | three 10 um straps | 0.87 | 3.7 |
| E3 | 309.5 to 323.5, 367.0 to 381.0 | 296.7 to 384.0 | 31.3 | two 10 um straps | 1.12 | 3.9 |

With the narrower arm, E1's bar to its pin is 6.45 pH and 60.8 mohm (was
6.19 and 58.1), so spice/clevra_pa.sp carries le1 at 28.1 pH and re1 at
0.110 ohm. le2, re2, le3 and re3 are unchanged. `make layout` passes its
route and current-density checks, and `signoff run
signoff/clevra_core.toml --only drc,lvs` of commit e94ae08 passes DRC and
LVS.

## Figures

Every figure below comes from the extracted core, nominal (`--samples 0`),
before on commit b2f759c and after on commit e94ae08. The first table is
from `signoff sim signoff/clevra.toml sparam --corner
typical,slow_hot,slow_cold,fast_hot,fast_cold --samples 0 -j 2`.

| Corner | S21 at 27 GHz (dB) | S21 in band, least (dB) | S11 in band, worst (dB) | S22 in band, worst (dB) | mu, least | S21 peak (GHz) |
|---|---|---|---|---|---|---|
| typical | 18.51 to 18.23 | 17.71 to 17.33 | -10.01 to -11.13 | -7.66 to -7.66 | 1.053 to 1.053 | 27.7 to 27.9 |
| slow_hot | 16.74 to 16.56 | 16.32 to 16.07 | -9.44 to -10.40 | -8.05 to -8.06 | 1.049 to 1.049 | 26.9 to 27.0 |
| slow_cold | 18.03 to 17.82 | 17.57 to 17.27 | -9.58 to -10.57 | -7.81 to -7.81 | 1.049 to 1.049 | 27.0 to 27.1 |
| fast_hot | 18.47 to 18.11 | 17.40 to 16.94 | -10.09 to -11.33 | -7.64 to -7.64 | 1.058 to 1.058 | 28.6 to 28.8 |
| fast_cold | 19.70 to 19.32 | 18.66 to 18.17 | -10.02 to -11.28 | -7.63 to -7.63 | 1.058 to 1.058 | 28.6 to 28.7 |

The S21 peak stays at 27.9 GHz at typical, inside the 25.5 to 28.5 GHz of
the row s21_peak, which is judged at typical only, so the coils were not
retuned. The fast corners' peaks already lay above 28.5 GHz before. The
second table is from `signoff sim signoff/clevra.toml compress --corner
slow_cold,slow_hot,typical,fast_cold --samples 0 -j 2`.

| Corner | OP1dB (dBm) | Output at the rating (dBm) | Drive window (dB) | C3 peak (V) | C2 peak (V) | C1 peak (V) |
|---|---|---|---|---|---|---|
| slow_cold | 5.29 to 5.25 | 6.56 to 6.40 | 3.26 to 3.05 | 1.155 to 1.154 | 1.153 to 1.153 | 1.133 to 1.131 |
| slow_hot | 6.14 to 6.13 | 5.80 to 5.65 | 2.16 to 1.98 | 1.100 to 1.100 | 1.151 to 1.150 | 1.129 to 1.126 |
| typical | 7.41 to 7.32 | 7.46 to 7.23 | 4.04 to 3.78 | 1.317 to 1.314 | 1.325 to 1.324 | 1.274 to 1.271 |
| fast_cold | 7.88 to 7.62 | 8.53 to 8.17 | 5.16 to 4.79 | 1.507 to 1.498 | 1.491 to 1.488 | 1.406 to 1.402 |

The 19.3 pH more on stage 1's return lowers the gain by 0.19 to 0.38 dB and
with it the output at the rating and the drive window, while the collector
peaks fall by up to 10 mV. S11 improves by about 1 dB, because the larger
emitter inductance adds to stage 1's input resistance. The mismatch seeds,
the enable bench and the input rating were not rerun.
