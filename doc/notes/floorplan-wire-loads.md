# Floorplan wire loads moved the passband to 21 GHz

## Seen

With the series wiring estimates in clevra_pa and the plain wire-load
capacitors of clevra_core worked from the floorplan (29 fF at M2, 18 fF at M1,
37 fF at C3), sparam (schematic) gave S21 at 27 GHz of 16.52 dB at typical and
13.18 dB at slow_hot, with the passband peaking near 21 GHz, 1.7 to 2.2 dB
above its 27 GHz gain. compress at slow_hot (schematic) gave OP1dB of
3.34 dBm, against 3.72 dBm with the earlier wire loads.

## Cause

The base feeds of stages 2 and 3 run along their arrays on TopMetal1, so M1
and M2 carry 12 and 14 fF more than the earlier estimates. Both driver
collector tanks were tuned for the lighter loads and resonated near 20 and
23 GHz, so 27 GHz sat on the upper slope of every network.

## Fix

The driver chokes were cut from 336 to 250 pH (first collector) and from 238
to 160 pH (second collector), with their winding resistance scaled alike. The
passband then peaks at 24.5 to 25 GHz at typical and slow_hot, within 0.5 dB
of the 27 GHz gain, and compress at slow_hot gave 4.23 dBm.

A second attempt raised the coupling capacitors of stages 2 and 3 (10 to
12.5 fF and 5 to 6 fF a unit) on top of the new chokes. S21 at slow_hot rose
by 0.7 dB, but compress at slow_hot gave 4.05 to 4.07 dBm, because the 1-dB
input fell by as much as the gain rose and the output stage still set the
point. The coupling capacitors were left at their sizes.

The figures of this note come from the schematic of commit 8b20254. The intermediate ones were
made by running the sparam and compress decks on ngspice with each corner's
kit header copied from a signoff sim run folder; that route gave the same
figures as signoff sim to four digits on the starting and the final netlist.
