* ============================================================================
* references.sp  --  the tile's reference currents for the IREF pins
* ============================================================================

.param iref1 = 1.5m
.param iref2 = 1.5m
.param iref3 = 3.0m

* ----------------------------------------------------------------------------
* Trimmed 1:1 PMOS mirror on VCC
* ----------------------------------------------------------------------------
* With 0.15 to 0.45 V across it the output device carries up to 8 % less
* than its diode, so the tile trims the master to deliver the rated current
* at the pin's own voltage. While SERVO is 1 the trim settles at the diode's
* current less the output's, which at an operating point makes the output
* carry exactly i, and its 1 s time constant holds it through a transient,
* so that the pin sees the plain device. While SERVO is 0 the trim is HELD,
* in amperes, from an earlier enabled point. The master follows the tile's
* own supply while that ramps, scaled by VCC over its nominal value up to
* the nominal, and ON (0 to 1 V) gates it.
.subckt tile_mirror OUT ON VCC SERVO HELD i=1.5m w=2000u l=1u ng=200
Btrim    0      trim   I = i(Vdiode) - i(Vout) - v(trim)
Ctrim    trim   0      1
Bmaster  gate   0      I = ({i} + v(SERVO)*v(trim) + (1 - v(SERVO))*v(HELD))*v(ON)*min(1, max(0, v(VCC)/{vdd}))
Xd       diode  gate   VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
Vdiode   diode  gate   0
Xo       drain  gate   VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
Vout     drain  OUT    0
.ends tile_mirror
