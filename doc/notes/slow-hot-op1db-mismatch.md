# OP1dB below 4 dBm on two mismatch seeds at slow_hot

## Seen

compress over the 8 fixed seeds at slow_hot (`signoff sim
signoff/clevra.toml compress --corner slow_hot --samples 8`, extracted core
of commit f1af2fc) gave OP1dB of 3.94 to 5.07 dBm, so two seeds missed the
4 dBm limit, against 4.18 dBm without mismatch. Over the same seeds the
small-signal gain spanned 12.53 to 14.31 dB while the 1-dB input moved only
from -8.24 to -7.54 dBm. sparam over the same seeds printed mirror ratios of
3.52 to 5.21 for stage 1, 4.73 to 5.96 for stage 2 and 8.01 to 8.87 for
stage 3.

## Cause

At slow_hot the chain reaches its 1-dB point at nearly the same input on
every seed, so the output power follows the small-signal gain, and the gain
follows the drivers' currents. Stage 1 rested on a single reference instance
against four units, and the kit draws a 10 % area sigma per instance, so its
mirror ratio had a sigma near 11 %.

## Fix

The drivers' share of the compression was measured first. Raising one IREF
at a time by 15 % (10 % for IREF3) raised OP1dB at slow_hot by 0.20 dB for
stage 1, 0.30 dB for stage 2 and 0.13 dB for stage 3, while the collector
peak at fast_hot stayed within 5 mV. Per milliwatt of supply the drivers
were worth three to ten times the output stage. Units were then added by
hand to the extracted netlist, with the output network of
doc/notes/output-choke-winding.md, and compared at slow_hot and fast_cold.

| Stage 1 | Stage 2 | OP1dB at slow_hot | Peak at fast_cold |
|---|---|---|---|
| 6 units, 2 references | 10 units, 2 references | 4.79 dBm | 1.535 V |
| 5 units, 2 references | 12 units, 2 references | 4.71 dBm | 1.551 V |
| 6 units, 2 references | 12 units, 2 references | 5.11 dBm | 1.557 V |
| 6 units, 2 references | 12 units, 3 references | 5.06 dBm | 1.556 V |

Stage 1 now has 6 units on 2 references (IREF1 1.5 mA, 4.5 mA) and stage 2
has 12 units on its 2 references (9 mA). Together they draw 3.75 mA more,
about 4.5 mW at typical. Over the same 8 seeds at slow_hot that design gave
4.88 to 5.65 dBm. These
figures come from the compress deck run on ngspice with each corner's kit
header and the extracted netlist of commit f1af2fc from a signoff sim run
folder, with the added units drawn by hand into that netlist. The figures of
the drawn core are in the README's results table.
