# Output collector peaked at 1.67 V at the fast corners

## Seen

compress (schematic) gave vce_peak_v of 1.66 V at fast_cold and 1.67 V at
fast_hot, above the 1.6 V limit, with OP1dB of 8.3 and 8.5 dBm.

## Cause

At 1.32 V the output stage compresses late, near 2.9 mA peak a unit, so the
7 ohm load line swings 0.37 V above a collector that idles only 20 mV below
VCC.

## Fix

The output choke's winding is drawn narrow, for 3 ohm of DC resistance with
its Q still 15 at 27 GHz. Its 80 mV drop lowers the collector's idle point.
With 2.5 ohm the peak fell to 1.563 V at fast_cold and 1.566 V at fast_hot
(signoff sim compress, schematic, 34 output units). A lower load line was
tried first (15.3 ohm output line, about 5.9 ohm at the collector), and it
lowered OP1dB at slow_hot from 3.8 to 3.3 dBm, so it was not kept.
