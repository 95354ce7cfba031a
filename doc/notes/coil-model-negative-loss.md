# A short coil's winding gave the coil model a negative loss

## Seen

Once the floorplan's windings went into spice/clevra_pc.sp, every compress
run of clevra_pc stopped about 25 ps into its transient with "Timestep too
small" on a stage 1 or stage 2 unit, at slow_hot and fast_cold, nominal and
on all 16 seeds. The same deck ran at commit 7cab634. Putting back one line
at a time found the cause: Xls2 at 5 pH with the 0.089 ohm of a 2 um
winding.

## Cause

clevra_coil carries the winding as a series resistor and the rest of its
loss as a parallel resistor sized for a Q of 15 at 27 GHz. A winding whose
own Q is below 15 leaves that resistor negative. At 5 pH the reactance is
0.85 ohm, so any winding above 0.057 ohm does so, and the negative resistor
made the circuit unstable from its operating point.

## Fix

Ls2 of clevra_pc is wound as clevra_pa's, one 5 um turn of 10 pH and
0.077 ohm (tables/coils.md), whose own Q is 22. tables/test_coils.py now
holds every clevra_coil of spice/ to a winding resistance below its
reactance over 15 at 27 GHz.
