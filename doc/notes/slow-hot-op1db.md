# OP1dB of 3.8 dBm at slow_hot

## Seen

The first whole sign-off run (schematic) met every row but one: op1db gave
3.816 dBm at slow_hot against the 4 dBm limit, while typical gave 6.1 dBm
and the fast corners 8.3 dBm.

## Cause

At slow_hot the chain reaches its 1-dB point at nearly the same input power
as at the other corners, about -10.5 dBm, with the output stage giving 0.65 dB
of the compression and the drivers the rest. With 15.3 dB of gain there, the
output power at that input is lowest. Lowering the stage 3 ballast to 1 or
0.6 kohm cost gain and lowered OP1dB to 3.45 and 2.73 dBm.

## Fix

The output stage has 36 units against its 4 references, a mirror ratio of 9,
so it runs 27 mA at typical rather than 25.5 mA. signoff sim compress
(schematic) then gave 4.07 dBm at slow_hot and a collector peak of 1.544 V at
fast_hot, with the 3 ohm choke winding.
