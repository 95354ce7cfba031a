# Extracted core lost 3 to 4 dB of S21

## Seen

The first drawing (1050 by 128 um, every array in one row) gave S21 at
27 GHz of 14.1 dB at typical and 10.7 dB at slow_hot on the extracted core,
against 17.8 and 14.7 dB on the schematic with its floorplan wire loads
(signoff sim sparam, and signoff run of clevra_core on a copy of the
schematic without the plain wire loads). compress at slow_hot gave OP1dB of
2.97 dBm, and at fast_hot the gain had not fallen by 1 dB at the top of the
drive staircase.

## Cause

The extraction carried far more capacitance than the floorplan estimates:
147 fF at C3 against 37 fF, 68 fF at M2 against 29 fF, 48 fF at C2 against
13 fF, and 4.6 fF on each output-stage base. The stage 3 base feed was fed
from one end over 302 um, about 101 pH against the 30 pH carried in
clevra_pa. With those node loads put into the schematic as plain
capacitors, S21 fell to 16.1 and 12.6 dB, so about half of the loss lies at
the ports and half on inner nodes.

## Fix

The core was redrawn at 498 by 274 um, with the output stage as two mirrored
rows of 18 units and 2 references that share a centre-fed base feed, each
row with its own emitter bar and collector bus, and the driver feeds fed at
their centres. That gave 14.5 and 11.1 dB. clevra_pa then took the drawn
series R and L that make layout prints, and the networks were re-centred on
the extracted core (first choke 250 to 230 pH, second choke 160 to 110 pH,
second series coil 30 to 10 pH, input line 65.9 ohm and 119 degrees to
56 ohm and 100 degrees). The CI run of commit 05acc3a then gave 16.41 dB at
typical and 13.19 dB at slow_hot on the extracted core, with S11 at most
-11.5 dB.
