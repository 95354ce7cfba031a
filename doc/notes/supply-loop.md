# Loop through the supply at 2 to 3 GHz

## Seen

With the damping in place, sparam still gave mu of 0.23 at 3.2 GHz at typical
(schematic), while the same netlist with an ideal supply gave 1.05.

## Cause

All three chokes returned to VCC, whose impedance at 2 to 3 GHz is about
1 to 2 ohm (the 0.5 nH grid feed against the on-chip decoupling). The output
stage's collector current at those frequencies flows into VCC, the ripple
reaches the driver collectors through their chokes, and the drivers and the
large interstage capacitors carry it back to the output stage's bases. Moving
any one choke to a clean supply removed the loop.

## Fix

The driver chokes return to VD, a driver supply filtered from VCC by a 6 ohm
rsil and 20 pF of damped cap_cmim inside the core, so VD is a core port. The
second driver's ballast was lowered to 500 ohm with a 10 pF bias bypass, which
loads its bases at low frequency and costs little at 27 GHz. Together these
lifted mu to 1.058 at fast_cold, the corner of highest gain (sparam in the CI
run of commit af796d7, schematic).
