# The PD command lifted clevra_pc's arrays 47 mV above their settled peak

## Seen

The enable bench on clevra_pc at fast_cold and -7.7 dBm (schematic with
estimated wire loads, commit 499699b) gave array A a peak of 1.6648 V just
after the PD command, against 1.6176 V settled under the same drive and
1.6366 V after the burst onset. On clevra_pa the PD command lifts the worst
collector about 20 mV above its settled peak.

## Cause

In power-down each bias node is emptied by its stage's NMOS shunt. The
doubled drivers of the first cut kept clevra_pa's 2 um shunts on twice the
bypass (44 and 20 pF), so both drivers turned off at half the rate of
clevra_pa's while each output array, with its own 30 pF on its own 2 um
shunt, turned off as before. The arrays therefore lost their current, and
with it the drop across their 6 ohm resistors, while the drivers still drove
them, and each collector's DC level rose under the full swing.

## Fix

Both drivers' shunts are 4 um (spice/clevra_pc_stage1.sp and
clevra_pc_stage2.sp), so that each empties its bypass as fast as
clevra_pa's. The same run then gave 1.6397 V after the PD command, 22 mV
above the settled peak, with the enable and onset peaks unchanged to
0.01 mV. The shunts are on only in power-down, and their off-leakage in the
enabled state adds a few nA to the bias nodes.
