# Drop resistor drawing failed DRC twice

## Seen

The first drawing of the output choke's drop resistor Xrdrop (rppd 63 by
1.194 um), made before commit f83ce14, failed the kit's DRC with off-grid
errors at both of its ends. After that was mended, the TopMetal2 rule for
wide parallel lines (TM2.bR) flagged the two TopMetal2 straps that run side
by side to the resistor's VCC and VO ends.

## Cause

A length of 1.194 um puts the PCell's second contact bar off the 5 nm grid.
The two straps to the resistor were both wide TopMetal2 lines over a long
parallel run, which TM2.bR spaces further apart than the plain spacing rule.

## Fix

The resistor is 1.195 um long in the drawing and in spice/clevra_core.sp,
0.07 % more resistance (6.04 ohm at typical). The VCC end stops at TopMetal1
except where the supply arm lands, so that only the VO strap runs on
TopMetal2. `signoff run signoff/clevra_core.toml --only drc,lvs` then passed
both on the drawing of commit f83ce14.
