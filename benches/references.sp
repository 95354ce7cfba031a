* ============================================================================
* references.sp  --  the tile's reference currents for the IREF pins
* ============================================================================

* clevra_pa's pins, and clevra_pc's, whose drivers take twice the current
* and whose IREF3A and IREF3B (the tile's iref3 and iref4) feed one output
* array each.
.param iref1 = {combined ? 3.0m : 1.5m}
.param iref2 = {combined ? 3.0m : 1.5m}
.param iref3 = 3.0m
.param iref4 = 3.0m

* The simulator's own temperature, which the rated currents follow, for
* benches/fixture_figures.sp to print
Btemper  fixture_temp  0  V = temper
Rtemper  fixture_temp  0  1

* ----------------------------------------------------------------------------
* Trimmed 1:1 PMOS mirror on VCC
* ----------------------------------------------------------------------------
* With 0.15 to 0.45 V across it the output device carries up to 8 % less
* than its diode, so the tile trims the master to deliver the rated current
* at the pin's own voltage. HELD adds the trim to the master, in amperes, and
* benches/fixture_trim.sp sets it from an enabled operating point, so that
* the pin sees the plain output device. The master follows the tile's own
* supply while that ramps, scaled by VCC over its nominal value up to the
* nominal, and ON (0 to 1 V) gates it.
*
* The rated current I is that at 27 C. The master rises in proportion to
* absolute temperature, as a tile's bandgap reference delivers it, so that
* each stage's gm holds over temperature (about 0.84 I at -20 C and 1.19 I
* at 85 C).
.subckt tile_mirror OUT ON VCC HELD i=1.5m w=2000u l=1u ng=200
Bmaster  gate   0      I = ({i}*(temper + 273.15)/300.15 + v(HELD))*v(ON)*min(1, max(0, v(VCC)/{vdd}))
Xd       diode  gate   VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
Vdiode   diode  gate   0
Xo       drain  gate   VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
Vout     drain  OUT    0
.ends tile_mirror
