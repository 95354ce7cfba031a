# Networks off centre once the routes were carried

## Seen

With the core redrawn for pins side by side (commit 002455f) and every
coil's route and the moved buses and feeds carried in spice/clevra_pa.sp,
sparam at typical on the extracted core gave S21 of 18.62 dB at 27 GHz with
its peak at 22.9 GHz (3-dB band 19.0 to 29.3 GHz). The design of commit
e5bf055 peaked at 24.3 GHz, already below the band.

## Cause

The series inductance that each interstage network carries grew once the
collector buses ran past the ends of their rows and the base feeds were fed
from the new pins. From the first collector to stage 2's base it is now
104 pH (C1 bus 15.7, route 0.3, Ls1 40, M1 feed 48.0) against 61 pH, and
from the second collector to stage 3's base 122 pH (C2 bus 27.3, route 0.3,
Ls2 10, M2 feed 84.0) against 48 pH. Most of that length was the coils'
unbuildable span before, and it now sits in the core's wiring estimates.

## Tried

Each trial changed one value of the deck on the extracted netlist of the
same run, sparam at typical:

| Change | S21 at 27 GHz (dB) | Peak (GHz) | S11 in band (dB) | S22 in band (dB) |
|---|---|---|---|---|
| none (Lc1 230, Lc2 110, Ls1 40, Ls2 10 pH) | 18.62 | 22.9 | -11.03 | -10.23 |
| Lc1 180, Lc2 80 pH | 18.89 | 25.0 | -10.66 | -9.60 |
| Lc1 160, Lc2 70 pH | 18.88 | 26.1 | -10.16 | -8.73 |
| Lc1 160, Lc2 65 pH | 18.82 | 26.4 | -10.22 | -8.19 |
| Lc1 160, Lc2 60 pH | 18.69 | 26.8 | -10.29 | -7.65 |
| stage 3 coupling cap_cmim 1.77 to 1.56 um | 17.54 | 24.3 | -11.97 | -8.91 |

Shrinking the series capacitors to restore each network's reactance cost
0.9 dB of gain and, in compress at fast_hot, lifted stage 2's collector to
1.645 V. The driver chokes move the centre with little cost, because each
tunes its own collector.

## Fix

Lc1 is 160 pH and Lc2 65 pH, wound in tables/coils.md (0.511 and 0.275
ohm). compress on the same drawing gave OP1dB of 4.97 dBm at slow_hot
(5.34 dBm before the redraw), and the collectors peak lower at the fast
corners: the output at 1.507 V at fast_cold (1.542 V), stage 2 at 1.393 V
at fast_hot (1.546 V), because the longer feed into stage 3 loads the
second collector less. The row s21_peak holds the peak at typical within
25.5 to 28.5 GHz.
