# Stage 2 collector above 1.6 V at the fast corners

## Seen

compress on the extracted core (CI run of commit b20f93d) gave stage 2's
collector 1.636 V at fast_cold's 1-dB input and 1.625 V at fast_hot's, and
1.622 to 1.650 V over the seeds of both. The output collector met its row
at 1.551 V.

## Cause

Both driver chokes returned to VD, 85 mV below VCC at rest, and stage 2
swings 0.41 V at the fast corners' 1-dB input, where the 1.32 V supply lets
the output stage compress at its highest power. The VD resistor was an rsil,
whose value fell to 4.6 ohm at fast_cold, so the drop was least where the
collector was highest.

## Fix

The VD resistor is an rppd of 12.5 ohm, drawn in the same place, so the
drivers' 17 mA under drive drop about 0.2 V at the fast corners. Behind the
larger resistor the chokes lost 0.32 dB of OP1dB at slow_hot to the damped
VD capacitors, and half of those are now undamped. Stage 2 peaks at 1.525 V
at fast_cold and 1.537 V at fast_hot, and OP1dB at slow_hot is 4.87 dBm
(doc/attempts/driver-collector-drop.md, compress on the extracted core). The
rows vce1_peak, vce2_peak and their seeded rows hold both drivers.
