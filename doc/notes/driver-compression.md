# Second driver compressed before the output stage

## Seen

compress at typical (schematic) gave OP1dB of 2.5 dBm with a second-driver
collector amplitude of 0.95 V at the 1-dB input, against about 0.2 V planned.

## Cause

The interstage networks had been sized for small-signal gain and stability
alone. That match put about 80 ohm, largely reactive, at the second collector,
so the 7.5 mA stage ran out of voltage swing well before the output stage
needed its drive. A second sizing with a tighter limit on that load gave a
resonant network (660 pH series coil) whose tuning moved under drive, and the
driver swung 0.75 V again.

## Fix

The networks were sized again with each stage's gain and its driver's class-A
drive capability in the cost, and with the collector loads kept close to
resistive. The result uses short series coils, a 5 fF coupling capacitor per
output unit as a capacitive divider, and a 113 ohm RC shunt at the second
collector. At the 1-dB input the second collector now swings 0.27 V at
slow_hot and 0.41 V at fast_hot (compress in the CI run of commit af796d7,
schematic).
