# Mirror loop margin: design attempts

## 1. Target

Each IREF pin's impedance peak over its mid-band minimum (the mirror
bench's peak ratio, worse of its two sources) should be at most 1.15 on the
nominal part at fast_hot and at slow_cold, the two ends of the mirror
loop's range, at most 1.2 at the other three corners, and at most 1.2 on
every one of the 8 seeds at fast_hot and at slow_cold. The last two are
met. The first is met by IREF1 and IREF2 and missed by IREF3, which peaks
at 1.1655 at fast_hot and 1.1541 at slow_cold on commit 99ac404.

## 2. Runs

Attempt 1, the drawn design, is `signoff sim signoff/clevra.toml mirror
--corner fast_hot,slow_cold --samples 8 -j 2` on the extracted core of
commit 99ac404. The others ran ngspice alone on copies of the run folders
of the same command at commit b2f759c, with the named devices changed in
the extracted netlist and nothing redrawn. The table gives IREF3's nominal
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
