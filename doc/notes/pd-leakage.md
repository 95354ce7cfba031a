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
