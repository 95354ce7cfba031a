# Output collector above 1.6 V at the fast corners with the wiring in place

## Seen

With the series wiring estimates in clevra_pa, compress (schematic, signoff
sim) gave vce_peak_v of 1.625 V at fast_hot and 1.621 V at fast_cold, read as
v(C3) minus v(E3), while OP1dB at slow_hot was 3.72 dBm with a collector peak
of only 1.25 V. Re-centring the driver networks lifted slow_hot to 4.23 dBm,
but fast_hot still peaked at 1.595 V.

## Cause

The 10 pH collector bus and the 12 pH emitter return add about 3.7 ohm of
reactance in series with the output network, so the array saw about
6.5 + j5.0 ohm outside its own capacitance (worked from the lumped models of
clevra_pa), and the second harmonic added to the peak. At the fast corners
the output stage's DC current rises from 28 to about 42 mA at the 1-dB input,
and the collector idled only about 40 mV lower for it through the 3 ohm
winding.

## Fix

Three steps were run at slow_hot and fast_hot (compress, schematic), each on
top of the one before:

| Step | OP1dB at slow_hot | vce_peak_v at fast_hot |
|---|---|---|
| output choke winding 3.0 to 4.5 ohm | 4.14 dBm | 1.530 V |
| output line 16.6 to 17.5 ohm, 89 to 80 degrees | 4.11 dBm | 1.431 V |
| output line 21.5 ohm, 80 degrees | 5.07 dBm | 1.530 V |

The shorter line turns the load toward the real axis (about 10.5 + j3.9 ohm
with the 21.5 ohm line, worked the same way), and at 17.5 ohm the collector
peak fell by 0.1 V for nearly the same power. That headroom was spent on a
higher load, which raises OP1dB at slow_hot, where the output stage is
limited by current and not by swing. A winding of 4.5 ohm is near the 5 ohm
that a Q of 15 allows on 447 pH. The final state gave OP1dB of 5.07 dBm at
slow_hot and collector peaks of 1.530 V at fast_hot and 1.534 V at fast_cold
(signoff sim compress, schematic of commit 8b20254). The steps before the last were run with
the compress deck on ngspice and each corner's kit header from a signoff sim
run folder, which gave the same figures as signoff sim to four digits.
