# Power-down current of 3.6 uA at fast_hot

## Seen

supply at fast_hot (schematic) gave i_pd_ua of 3.55, above the 2 uA limit.

## Cause

The three PMOS series switches were 1.05 mm wide in all at L = 0.13 um, and
tables/switch_mos.md gives 3.25 nA/um of off-leakage at mos_ff and 85 C.

## Fix

The switches are drawn at L = 0.3 um, where the leakage is 399 pA/um and the
on-resistance 7311 ohm um at ss, -20 C (tables/switch_mos.md). They are 270,
550 and 1090 um wide, so each still drops 20 mV at its IREF. supply at
fast_hot then gave 0.79 uA for the whole macro (CI run of commit af796d7,
schematic).

The switches later moved into the mirrors' diode connections at 10 um
fingers and L = 0.13 um (doc/notes/switch-finger-table.md). There they
carry only base current, so 380 um in all is enough, and their leakage in
power-down is about 1.2 uA at fast_hot (1.23 uA in the supply bench of the CI run of commit 127ac14, on the extracted core). L = 0.3 um would leak a
quarter as much, but would need about twice the fingers to damp the mirror
loops (doc/notes/mirror-loop-peaking.md).
