# Mirror loop peaking with narrow series switches

## Seen

With each series switch moved into its mirror's diode connection, the first
sizes were chosen for their drop alone. The driving-point impedance of
each IREF pin, 10 MHz to 200 GHz, as a peak over its value at 10 MHz (the
figure that the mirror bench prints), then gave the figures below, on the
schematic. The two slow_cold rows come from a first version of the deck,
with the same 1 A of AC current into one pin at a time, and the others
from the mirror bench. A dash is a pin whose figure was not kept.

| Fingers of 10 um, stages 1, 2, 3 | IREF1 | IREF2 | IREF3 | Corner |
|---|---:|---:|---:|---|
| 2, 2, 4   | 1.75 | 3.05 | 2.06 | slow_cold |
| 4, 6, 12  | 1.18 | 1.32 | 1.13 | slow_cold |
| 6, 8, 16  | –    | 1.21 | –    | slow_hot |
| 6, 8, 16  | 1.03 | 1.05 | 1.17 | fast_cold |

On the extracted core, 6, 10 and 20 fingers gave 1.138 on IREF1 at
fast_hot, against 1.07 on the schematic.

## Cause

The switch now sits inside the mirror's loop. The references' collector
current charges the IREF node, which carries the tile's mirror and the
line to the array, and the switch feeds the bias node, which carries the
bias bypass. The two capacitances and the switch's resistance make a second
pole in a loop whose unity-gain frequency is the references' gm over the
sum of both capacitances. Its damping falls as the switch's resistance
rises, so narrow switches peak. Stage 2, with its 10 pF bypass, peaks first
at slow_hot, and the output stage, with the most reference gm, at the fast
corners. Stage 1's extracted bias line adds capacitance to its small 0.5 pF
bypass, which is why it peaks more after extraction.

## Fix

The switches are 8, 10 and 20 fingers of 10 um at L = 0.13 um (48, 39 and
19 ohm at ss and -20 C in tables/switch_mos.md). The row mirror_peaking
holds the worst pin within 1.2 at every corner on the extracted core. The
extracted figures are 1.085 at most (IREF3 at fast_cold), and IREF1 1.012
at most (`signoff sim signoff/clevra.toml mirror`, every corner, on the
drawing of commit 652c6d1). The switches still drop under 2 mV.

The off-leakage rises with the width. At 3.25 nA/um (mos_ff, 85 C) the
380 um leak about 1.2 uA in power-down, within the 2 uA of the
specification.
