# Bench reference mirror delivered 15 % too little

## Seen

sparam at typical (schematic) printed a stage 3 mirror ratio of 8.7 but a collector
current of 22.0 mA, so IREF3 was 2.53 mA rather than 3.0 mA.

## Cause

The bench's 1:1 PMOS mirrors were drawn at L = 0.13 um. The diode sits at
Vsd near 0.7 V and the output at 0.3 V, and the short channel's output
conductance lost 15 % of the current.

## Fix

The bench mirrors are L = 1 um and 1, 2 and 4 mm wide. They deliver 2 % low at
typical and 10 % low at slow_cold with the pin at 0.95 V, which is the
compliance that the tile's reference really has.
