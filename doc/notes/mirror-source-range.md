# Mirror loops that peak with a small source

## Seen

The mirror bench drove each IREF pin from the fixture's 1:1 PMOS mirrors
only (2000 um by 1 um, 4000 um for IREF3, about 1.35 and 2.7 pF on the pin),
and mirror_peaking took each peak over the pin's |Z| at 10 MHz. The bench now
also drives the pins from the least capacitive kit mirror that keeps 0.15 V
of compliance at slow_cold (tables/source_mos.md, L = 0.6 um, 830 and
1660 um, about 0.67 and 1.34 pF at 1 GHz). Each peak is now taken over the
pin's minimum from 10 MHz to 1 GHz, because the references' self-heating
lifts the 10 MHz value 6 to 12 % above the mid-band plateau.

The table gives the worst pin's ratio at each corner. "Before" is the
extracted core of commit c6bf5a2 (switches of 8, 10 and 20 fingers, bypasses
of 0.5, 10 and 2 pF), run with the old bench and, for the small source, with
the fixture's mirrors of that run's deck replaced by L = 0.6 um mirrors of
900 and 1700 um, the sizes of a first hand sweep. "After" is
`signoff sim signoff/clevra.toml mirror` at every corner on the drawing of
commit 534d620, with the bench of this note.

| Corner | Before, fixture, over 10 MHz | Before, fixture, over the minimum | Before, small, over the minimum | After, fixture | After, small |
|---|---:|---:|---:|---:|---:|
| typical   | 1.012 | 1.465 | 1.371 | 1.121 | 1.122 |
| slow_hot  | 1.007 | 1.432 | 1.244 | 1.147 | 1.165 |
| slow_cold | 1.000 | 1.596 | 1.370 | 1.153 | 1.107 |
| fast_hot  | 1.012 | 1.436 | 1.378 | 1.124 | 1.138 |
| fast_cold | 1.084 | 1.649 | 1.506 | 1.179 | 1.107 |

Before the change IREF1 peaked at 1.36 with the small source (fast_cold),
and IREF3 fell from 16.7 ohm at 10 MHz to 10.6 ohm at 1.1 GHz with the
fixture's source, which sets the 1.65.

## Cause

The pin sees the references' 1/gm at low frequency. Once the bypass shorts
the bias node, the loop is open and the pin sees the switch's resistance,
until the pin's own capacitance rolls it off. With the switch's resistance R
equal to 1/gm, the zero of R and the bypass cancels the bypass's pole, and
the pin stays flat at 1/gm up to the pole of R and the pin's capacitance,
whatever the source adds. Stage 1's switch matched its pin, but its 0.5 pF
bypass left the bias node's pole near the references' base pole, so a small
source let the loop ring at 4 to 7 GHz. Stage 3's switch was 20 % below its
pin's 1/gm, so its pin fell to the switch's resistance, and its 2 pF bypass
let the output array follow the pin current at 1 GHz, nine times over. That
current rang the 0.5 nH supply feed against the 44 pF of decoupling at
1.07 GHz, and the fixture's 2.7 pF on VCC carried the ripple back onto the
pin. A supply feed with no inductance removed the dip.

## Fix

Each switch is sized so that its resistance at every corner lies near its
pin's 1/gm (tables/switch_mos.md): 9, 9 and 17 fingers of 10 um, 43, 43 and
23 ohm at ss and -20 C. The bypasses of stages 1 and 3 are 22 and 30 pF, in
a row of their own between the RF band and the decoupling block, so that the
output array no longer follows the pin at the supply's resonance. Stage 1's
bypass is larger than the loop needs, for the order of the wake-up
(doc/notes/enable-wake-order.md). The switches total 350 um, against 380 um
before, so the power-down current falls from 1.23 to 1.13 uA at fast_hot.

The resize was first tried with a multiplier on the fingers of the
extracted netlist, whose pattern reached only the fingers of one
orientation, half of each switch. The sizes first drawn from that trial, 12,
9 and 14 fingers with 5 and 30 pF, therefore changed each switch twice as
much as the trial did, and gave 1.29 to 1.34 on the drawing. The same scan
rerun with every finger scaled gave the sizes above.

No source less capacitive than the small mirror was run on the final
design, so the datasheet states the range of source capacitance that the row
covers.
