# Series switches sized from a table made at another finger

## Seen

The PMOS series power-down switches are drawn with 55 um fingers (550, 550
and 1100 um at L = 0.3 um) but were sized from tables/switch_mos.md, which
was made at 10 um fingers. The kit's model gives 0.87 uA/um at 55 um
against 2.74 uA/um at 10 um (mos_ss, -20 C, source at 0.93 V, 20 mV), so
each switch drops about 50 mV instead of 20 mV. sparam at slow_cold on the
extracted core puts the IREF pins at 0.9577, 0.9564 and 0.9575 V, 0.113 V
below the 1.0708 V VCC pin (commit 808f1e2), against the datasheet's
0.15 V of compliance.

## Cause

The model's current per um of width falls on wide fingers (2.79, 2.74, 2.31
and 0.87 uA/um at 5, 10, 20 and 55 um, L = 0.3 um), so above about 20 um a
finger passes about the same current whatever its width. The table gave
only the 10 um figure. The off-leakage falls in the same way, which is why
the power-down current is only 0.03 uA.

## Fix

tables/generate.py now makes the switch table at 55 um fingers as well as
at 10 um. L = 0.3 um at 55 um is not tabled, because its operating point at
85 C did not converge with the other devices of the deck.

A resize was drawn and run, and is not in this design. At L = 0.13 um, 55 um
fingers pass 1.29 times the current of L = 0.3 um, and 26, 26 and 50
fingers (1430, 1430 and 2750 um) drop 19 mV at mos_ss and -20 C. That
drawing passed `signoff run signoff/clevra_core.toml` (DRC, LVS,
extraction) and gave the figures below, each from `signoff sim
signoff/clevra.toml BENCH --corner CORNER --samples 0 -j 1` on the
extracted core.

| Figure | 55 um at L = 0.3 um | 55 um at L = 0.13 um | Bench, corner |
|---|---:|---:|---|
| Highest IREF pin at slow_cold (V) | 0.9577 | 0.9273 | sparam, slow_cold |
| Least distance below the VCC pin at slow_cold (V) | 0.113 | 0.143 | sparam, slow_cold |
| OP1dB at slow_hot (dBm) | 4.87 | 5.03 | compress, slow_hot |
| i_pd at fast_hot (uA) | 0.029 | 0.293 | supply, fast_hot |
| Quiescent power at typical (mW) | 53.68 | 54.15 | supply, typical |
| Switch devices in the extraction | 40 | 102 | every bench |
| Run time of compress at slow_hot (s) | 314 | 463 | compress, slow_hot |

The OP1dB and run-time figures of both columns come from two compress runs
made side by side on commit e6da73e, one of them with the resize merged in.
The others of the L = 0.13 um column come from the drawing's own commit
(15e22ee, on the design before the 12.5 ohm VD resistor), those of the
L = 0.3 um column from commit 808f1e2 (sparam) and from the CI run of
commit b20f93d (i_pd, quiescent power).

The drawing of the resize needed three changes besides the finger counts.
Stage 3's switch moved left, from x = 300 to 262 um, because its 26.4 um
height would have met the drop resistor, and its bypass was fed from the
shunt's drain on a low Metal3 line under that resistor. Stage 3's switch
also got a second NWell tie on top, because LU.a allows 20 um from P+
active to a tie. The poly bar and Metal1 that join the gates ran past the
outer gate contacts, which are wider than a 0.13 um gate, and a bypass tap
over a switch sat on a drain strap so that no source strap came closer than
the Metal3 space. Two planted faults (stage3_series_switch_nmos and
stage2_bypass_tenfold) had to be remade against that drawing.

The resize makes every extracted run about 47 % longer, because each finger
is one PSP device in the extracted netlist, and the sign-off's CI time does
not take that yet. Even so it leaves the pins 0.143 V below the VCC pin at
slow_cold. The bias node sits near 0.907 V there, so 0.15 V needs a drop
under about 13 mV, about 1.5 times that width. The power-down current of
either size rests on the model's leakage at 55 um fingers. At the 10 um
figure (3.25 nA/um at mos_ff and 85 C) the resized switches would leak
about 18 uA. signoff/pending keeps both items open.
