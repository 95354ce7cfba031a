# Drawn DC paths above the kit's current densities

## Seen

The current-density report that `make layout` prints since commit a47a9a2
was run on the geometry of commit f1af2fc (the same script with the old
device sizes, straps and IREF3 entry put back in a copy of the tree). With
the currents at the fast corners' 1-dB input and the kit's limits at 11 years
and 105 C (SG13G2 Process Specification, section 2.15 Maximum Current
Densities), the paths below were above their limits and two more stood
exactly at them.

| Path | Current | Limit | Ratio |
|---|---|---|---|
| VD resistor Xrvd, 6 contacts an end | 18.5 mA | 1.8 mA | 10.3 |
| VD resistor Metal1 straps, 1.96 um | 18.5 mA | 1.96 mA | 9.4 |
| VD resistor end stacks, 6 TopVia1 cuts | 18.5 mA | 8.4 mA | 2.2 |
| Unit collector strap, Metal1 0.6 um, stages 1 and 2 | 1.28 mA | 0.6 mA | 2.1 |
| Unit collector strap, Metal1 0.6 um, stage 3 | 1.20 mA | 0.6 mA | 2.0 |
| Kit cell collector strip beside that strap, Metal1 0.24 um | 0.46 to 0.48 mA | 0.36 mA | 1.3 |
| Xrf3 feedback resistor, 1 contact an end | 0.63 mA | 0.3 mA | 2.1 |
| Xrf3 Metal1 straps, 0.46 um | 0.63 mA | 0.46 mA | 1.4 |
| Xrf3 body, rppd 0.5 um | 0.63 mA | 0.6 mA | 1.05 |
| Stage 3 entry lane to the rail, 4 Via2 cuts | 2.25 mA | 1.6 mA | 1.4 |
| Stage 3 entry lane, Metal3 0.9 um | 2.25 mA | 1.8 mA | 1.25 |
| Stage 3 bias rail, Metal1 and Metal2 1.0 um | 2.25 mA | 2.25 mA | 1.00 |
| IREF3 track, Metal4 1.5 um | 3.0 mA | 3.0 mA | 1.00 |

The currents follow the compress bench at fast_hot on the extracted core of
commit f1af2fc (`signoff sim signoff/clevra.toml compress --corner fast_hot
--samples 0 -j 1`). At its 1-dB input of -5.29 dBm the C3 port carried
36.6 mA against 27.6 mA at small signal, and VD carried 16.6 mA against
11.4 mA. The drivers therefore rise to about 1.55 times their nominal
10.5 mA under drive, not 1.1 times. The report takes 1.6 times the nominal
current for the output stage and 1.7 times for each driver.

## Cause

The first drawing sized these paths for their RF load and not for their
direct current. The VD resistor was a 2 by 0.5 um rsil, whose 6.23 ohm come
mostly from its two ends, so both drivers' current passed through 6 contacts
at each end. Each unit's collector left the kit cell's 1.85 um collector
strip through a 0.6 um strap, kept narrow for the collector's load, so part
of the current also ran along the strip's 0.24 um of Metal1. IREF3 entered on
one reference's lane, which then carried the current of the other three
references and of the upper row's bases.

The output feedback resistor Xrf3 joins M2 to C3, and C3 sits below C2 by the
output choke's drop, so Xrf3 carries direct current. In the run above its
two ends differed by 0.16 V at the 1-dB input, about 0.31 mA through a single
contact at each end. The report bounds it at 0.63 mA from the choke's drop
alone, because the drop of VD below VCC, which lowers it, is left out.

## Fix

Each path was redrawn in commit a47a9a2, as listed below, with the
schematic's sizes in spice/clevra_core.sp changed to match.

| Path | Change | Ratio after |
|---|---|---|
| VD resistor Xrvd | rsil 26 by 21.88 um (6.232 ohm at typical against 6.233 ohm), 76 contacts an end, end stacks across its whole width, and the 27 GHz capacitor's ground strap moved 4 um to make room | 0.81 |
| Unit collector straps | over the kit cell's whole 1.85 um collector strip, as the references' straps already were | 0.69 |
| IREF3 entry | a 3 um Metal3 tee joins the bias line to both lower references' lanes, so that each lane carries at most half of IREF3 | 0.94 |
| IREF3 track | 2.5 um of Metal4 | 0.60 |
| Xrf3 | rppd 1 by 1.895 um (556.9 ohm at typical against 556.4 ohm), 3 contacts an end | 0.71 |

Every path is now within its limit. The worst ratio, 0.94, is that of
three stacks of 4 Via2 cuts at 1.5 mA (the stage 2 bias line into its rail,
the stage 3 entry lanes into theirs and the joint between the stage 3
rails). `make layout` exits non-zero and names each path above its limit.
DRC and LVS pass (`signoff run signoff/clevra_core.toml --only drc,lvs`),
the planted emitter strap fault is still caught by LVS, and the wiring
estimates and emitter offsets that `make layout` prints are unchanged.

The RF figures moved by the amounts below, each from `signoff sim
signoff/clevra.toml BENCH --corner CORNER --samples 0 -j 1` on the
extracted core of the commit named.

| Bench | Figure | Corner | f1af2fc | a47a9a2 |
|---|---|---|---|---|
| sparam | S21 at 27 GHz | typical | 16.411 dB | 16.405 dB |
| sparam | S11 in band, worst | typical | -12.521 dB | -12.573 dB |
| sparam | S22 in band, worst | typical | -9.048 dB | -9.121 dB |
| sparam | S21 at 27 GHz | slow_hot | 13.186 dB | 13.192 dB |
| compress | OP1dB | slow_hot | 4.1815 dBm | 4.1619 dBm |
| compress | collector peak | fast_hot | 1.5548 V | 1.5559 V |

OP1dB at slow_hot keeps 0.16 dB over its limit and the collector peak 44 mV
under it. Both moves come from the VD resistor. Its value now comes from its
body and moves with the sheet by 14 % at the slow and fast corners, where the
value of the 2 by 0.5 um part moved by about 4 %. The new drawing with the old
resistor put back, in a copy of the tree that was not committed, gave
4.1925 dBm and 1.5538 V, so the resistor alone costs 0.03 dB at slow_hot and
2.1 mV at fast_hot.

## Resized drivers and the drop resistor

With the drivers at six and twelve units (4.5 and 9 mA nominal, 7.65 and
15.3 mA at the fast corners' 1-dB input) and the output choke behind the
core's drop resistor Xrdrop, the report of `make layout` put the VD resistor
Xrvd at 23.5 mA against the 22.8 mA of its 76 contacts an end (ratio 1.03),
and its Metal1 straps at 0.91. The drivers' current at that input rose by
5.1 mA, and the output feedback resistor Xrf3 now draws up to 0.59 mA from
VD, because C3 sits below VCC by the drop resistor's 0.24 V as well as the
choke's drop.

Xrvd is now rsil 31 by 26.33 um, with 6.232 ohm at typical against 6.232 ohm
and within 0.15 % at the slow and fast corners at -20 and 85 C (ngspice
operating points of the kit's rsil model). It has 91 contacts an end (ratio
0.86) and 30.96 um Metal1 straps (0.76), and it is placed 3.5 um further
left, so that the 27 GHz capacitor's ground strap still passes it. Xrdrop
(rppd 63 by 1.195 um) is drawn as one kit PCell, whose single contact bar at
each end counts as 185 contacts at 43.2 mA (0.78). Its body is at 0.57 of
1.2 mA/um, and its straps, the comb arm that feeds it and the VO strap and
pin are at 0.69 or below. The worst ratio is still 0.94, now that of four
stacks of 4 Via2 cuts at 1.5 mA, because the stage 1 bias line into its rail
carries the new IREF1 of 1.5 mA.

## Currents at the input rating

The report took each stage's DC current as its quiescent current times a
rise under drive (1.7 for a driver, 1.6 for the output stage), an estimate
from the 1-dB input of an earlier drawing. It now takes each choke's
current from compress on the extracted core, the larger of that at the
datasheet's input rating and that at the fast corners' 1-dB input, typed
into layout/clevra_core.py beside the run. With the 12.5 ohm VD resistor
(commit 0ede712, compress at both fast corners) the output collector at
fast_cold sets the rating, at -9.38 dBm, and the table below gives both.

| Stage | Estimate | At the rating, -9.38 dBm | At the 1-dB input | Taken |
|---|---|---|---|---|
| 1 | 7.65 mA | 5.15 mA (fast_cold) | 5.33 mA (fast_hot) | 5.33 mA |
| 2 | 15.30 mA | 12.92 mA (fast_cold) | 12.53 mA (fast_hot) | 12.92 mA |
| 3 | 43.20 mA | 39.71 mA (fast_cold) | 36.04 mA (fast_hot) | 39.71 mA |

The measured currents are lower than the estimates, and the ratios that
follow the stage currents fall with them. The VD resistor's contacts, 91 a
side on the 31 um rppd, carry 18.8 mA at 0.69 of their limit. The worst
path is still the stage 1 bias line's Via2 stack into its rail at 0.938,
which carries IREF1. Nothing was widened. The figures hold no mismatch
seed, and the seeds' currents at the rating were not read. The input
rating block of the datasheet, from the CI run of commit f9e827b, gives the
same largest currents at the rating (5.15, 12.92 and 39.71 mA).

The figures below were made on the design before the 12.5 ohm VD resistor
(commit 8a110e8), where stage 2 set a rating of -12.27 dBm.

With the currents of fast_cold at -6.03 dBm, the rating's target of 2 dB
above fast_hot's 1-dB input (5.73, 17.46 and 49.26 mA), every path stays
within its limit, the worst the stage 2 unit collector contacts at 0.970. At
-2 dBm (7.32, 22.54 and 50.65 mA at fast_cold, the drivers 29.9 mA) the
stage 2 unit collector contacts (1.25), their Metal1 strap (1.02) and the VD
resistor's contacts (1.12) are over. Both were run in a copy of the script
with those currents, which was not committed.
