# Mirror loop margin: design attempts

## 1. Target

Each IREF pin's impedance peak over its mid-band minimum (the mirror
bench's peak ratio, worse of its two sources) should be at most 1.15 on the
nominal part at fast_hot and at slow_cold, the two ends of the mirror
loop's range, at most 1.2 at the other three corners, and at most 1.2 on
every one of the 8 seeds at fast_hot and at slow_cold. The last two are
met. The first is met by IREF1 and IREF2 and missed by IREF3, which peaks
at 1.1655 at fast_hot and 1.1541 at slow_cold on commit 99ac404.

Each pin should also hold 1.2 at 3 sigma: the mean plus three sample
standard deviations of its peak ratio over 32 seeds within 1.2 at
fast_hot, slow_cold and slow_hot. The drawn design of commit c2008c7
misses it at every one of the three corners (section 4).

## 2. Runs

Attempt 1, the drawn design, is `signoff sim signoff/clevra.toml mirror
--corner fast_hot,slow_cold --samples 8 -j 2` on the extracted core of
commit 99ac404. Attempts 2 to 5 ran ngspice alone on copies of the run
folders of the same command at commit b2f759c, and attempts 6 to 11 on
copies of the run folders of `signoff sim signoff/clevra.toml mirror
--corner C --samples 32` at commit c2008c7, each with the named devices
changed in the extracted netlist and nothing redrawn. The table gives IREF3's nominal
peak ratio at fast_hot and slow_cold, and their product, which a change of
the loop resistance alone does not move (the trials of doc/notes/mirror-seed-spread.md).
The aim of 1.15 at both ends needs a product of at most 1.3225.

| Attempt | Change | fast_hot | slow_cold | Product | Cost |
|---|---|---:|---:|---:|---|
| 0 | none (commit b2f759c) | 1.1989 | 1.1947 | 1.432 | |
| 1 | every switch's NWell tied to its source, rppds 12, 12 and 13 um (kept) | 1.1655 | 1.1541 | 1.345 | none found: power-down current 1.3866 uA and the overvoltage rating 0.0261 V |
| 2 | stage 3's rppd at L = 2 um, 42.14 um wide, the same resistance | 1.1941 | 1.1870 | 1.417 | about three times the resistor's area |
| 3 | stage 3's switch at 84 fingers, rppd 12.5 um | 1.1842 | 1.1795 | 1.397 | a third more off-leakage, which the slope of the overvoltage run at commit b2f759c puts at about 0.012 V of IREF3 rating against the row's 0.02 V (estimated, not run) |
| 4 | stage 3's bias bypass at 45 pF | 1.1836 | 1.1684 | 1.383 | stage 3 would wake after stage 1, and six capacitors do not fit the bypass row |
| 5 | attempt 1 with stage 3's switch at 42 fingers, rppd 15 um | 1.2318 | 1.1072 | 1.364 | none, but no better than attempt 1 |
| 6 | attempt 1 with a series rppd of 50 um at L = 0.5 um (3.7 to 4.3 ohm) between the IREF3 pin and the references, stage 3's loop rppd 12 um | 1.1634 | 1.1416 | 1.328 | the pin rises by about 11 mV at slow_cold, against the 23 mV that iref_headroom keeps, and the tile's mirror loses as much compliance |
| 7 | attempt 1 with an rhigh of 300 um at L = 0.5 um in series with stage 3's loop, its rppd 16 um | 1.1301 | 1.1287 | 1.276 | an rhigh of 300 um that the drawing does not have; over 32 seeds at slow_cold IREF3 still spreads by 0.039 |
| 8 | attempt 1 with stage 3's bias bypass 1.5 and 2 times (45 and 60 pF) | 1.1497 and 1.1451 | 1.1288 and 1.1162 | 1.298 and 1.278 | stage 3 wakes after stage 1, up to four more capacitors, and every bypass twice over 10 seeds at slow_cold still spreads by 0.026 to 0.044 |
| 9 | diagnostic, not a design: the references' self-heating off (selft = 0) | 1.1727 | 1.1127 | 1.305 | none; over 32 seeds at slow_cold the spread falls to 0.018 to 0.024 |
| 10 | twice the references in every stage, each with an rppd of 4.2 um at L = 0.5 um in its emitter, loop rppds 13, 13 and 13 um | 1.1196 | 1.1087 | 1.241 | the quiescent currents fall by 23 %, because this rppd is too small for the mirror ratio |
| 11 | twice the references in every stage, each with an rppd of 2.45 um at L = 0.5 um in its emitter, loop rppds 7.8, 7.8 and 9.6 um | 1.1451 | 1.1242 | 1.287 | two more reference cells in every row, so the arrays, routes and networks are drawn again |

## 3. Result

Attempt 1 is kept. It lowers IREF3's product of the two ends from 1.432 to
1.345, which puts every seed at both ends within 1.2 (at most 1.1923 at
fast_hot and 1.1729 at slow_cold), but the nominal part keeps 0.0345 and
0.0459 to 1.2, not 0.05. The remaining levers each fail another row or the
floorplan. A longer rppd follows the process only 2 % more than a short
one, because its contacts' share, which rises as it cools, is what the
longer body replaces. A wider switch leaks into IREF3 in power-down, and a
larger bypass reverses the wake order that holds the collectors across the
enable. The kit's rhigh, which follows the process and falls with
temperature as the loop needs, has too high a sheet resistance for a
loop of about 25 ohm, and it was extracted with both ends on the substrate
when it was tried before (doc/notes/mirror-reference-law.md). What would
close the gap is an element whose resistance rises from fast_hot to
slow_cold by about 2 % more than the kept loop's, or a pin whose own
impedance moves less with the HBT corner.

## 4. Three sigma

The table gives each pin's peak ratio over the seeds as its mean, its
standard deviation and, in parentheses, the mean plus three standard
deviations. The built design is `signoff sim signoff/clevra.toml mirror
--corner C --samples 32` on the extracted core of commit c2008c7. The
attempts ran on copies of those run folders, with the number of seeds
given, and a seed of an attempt is another sample than the built design's
seed of the same number, because every added device moves the order in
which the kit draws its mismatch numbers.

| Design | Corner | Seeds | IREF1 | IREF2 | IREF3 |
|---|---|---:|---|---|---|
| built | fast_hot | 32 | 1.0865 +- 0.0160 (1.1345) | 1.1052 +- 0.0196 (1.1641) | 1.1646 +- 0.0223 (1.2315) |
| built | slow_cold | 32 | 1.1020 +- 0.0361 (1.2105) | 1.0926 +- 0.0361 (1.2009) | 1.1594 +- 0.0375 (1.2717) |
| built | slow_hot | 32 | 1.0958 +- 0.0241 (1.1680) | 1.1352 +- 0.0362 (1.2438) | 1.1425 +- 0.0350 (1.2475) |
| attempt 6 with series rppds at every pin (25, 25 and 50 um) and loop rppds 11, 11 and 12 um | slow_cold | 9 | 1.0992 +- 0.0267 (1.1793) | 1.0889 +- 0.0430 (1.2178) | 1.1386 +- 0.0308 (1.2311) |
| attempt 7 | fast_hot | 32 | 1.0835 +- 0.0135 (1.1239) | 1.1047 +- 0.0198 (1.1642) | 1.1476 +- 0.0174 (1.1998) |
| attempt 7 | slow_cold | 32 | 1.1057 +- 0.0370 (1.2165) | 1.0918 +- 0.0344 (1.1949) | 1.1260 +- 0.0392 (1.2436) |
| attempt 7 | slow_hot | 32 | 1.0919 +- 0.0253 (1.1678) | 1.1326 +- 0.0376 (1.2455) | 1.1358 +- 0.0411 (1.2591) |
| attempt 8, every bypass twice | slow_cold | 10 | 1.1059 +- 0.0438 (1.2373) | 1.0885 +- 0.0366 (1.1983) | 1.1301 +- 0.0255 (1.2066) |
| attempt 9 | slow_cold | 32 | 1.0710 +- 0.0201 (1.1313) | 1.0642 +- 0.0242 (1.1367) | 1.1176 +- 0.0176 (1.1703) |
| attempt 10 | fast_hot | 19 | 1.0960 +- 0.0245 (1.1695) | 1.1291 +- 0.0183 (1.1840) | 1.1207 +- 0.0031 (1.1301) |
| attempt 10 | slow_cold | 19 | 1.0681 +- 0.0227 (1.1362) | 1.0658 +- 0.0194 (1.1240) | 1.1137 +- 0.0113 (1.1476) |
| attempt 10 | slow_hot | 19 | 1.1122 +- 0.0227 (1.1802) | 1.1174 +- 0.0195 (1.1759) | 1.0891 +- 0.0023 (1.0960) |
| attempt 11 | fast_hot | 19 | 1.0930 +- 0.0201 (1.1535) | 1.1283 +- 0.0160 (1.1763) | 1.1464 +- 0.0026 (1.1541) |
| attempt 11 | slow_cold | 19 | 1.0951 +- 0.0196 (1.1538) | 1.0851 +- 0.0171 (1.1365) | 1.1292 +- 0.0069 (1.1498) |
| attempt 11 | slow_hot | 19 | 1.0946 +- 0.0067 (1.1147) | 1.0693 +- 0.0108 (1.1018) | 1.1173 +- 0.0021 (1.1237) |

Attempts 6 to 8 move the means and leave the spread at slow_cold near
0.035, because that spread is the references' own area mismatch acting on
their emitter resistance (doc/notes/mirror-three-sigma.md). Attempts 10
and 11 dilute it with a resistor in each reference's emitter and average it
over twice the references, and every pin then holds 1.2 at 3 sigma at the
three corners. Attempt 11 also keeps the quiescent collector currents at
typical within 1.3 % and meets the nominal target of section 1 (IREF3 at
1.1451 and 1.1242).

Attempt 11 is the design to draw. It is not drawn yet, because it adds two
reference cells and their emitter rppds to every row, which moves every
route and wiring estimate of the band, and with them the networks, the
ratings and the allowance. The built design stays as attempt 1, and both
targets of section 1 stay in signoff/pending (mirror_margin_target and
mirror_sigma_target).
