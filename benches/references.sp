* ============================================================================
* references.sp  --  the tile's reference currents for the IREF pins
* ============================================================================

.param iref1 = 1.5m
.param iref2 = 1.5m
.param iref3 = 3.0m

* ----------------------------------------------------------------------------
* 1:1 PMOS mirror on VCC
* ----------------------------------------------------------------------------
* The tile's reference follows its own supply while that ramps, so the master
* current is scaled by VCC over its nominal value up to the nominal. ON (0 to
* 1 V) gates it.
.subckt tile_mirror OUT ON VCC i=1.5m w=2000u l=1u ng=200
Bmaster  gate  0     I = {i}*v(ON)*min(1, max(0, v(VCC)/{vdd}))
Xd       gate  gate  VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
Xo       OUT   gate  VCC  VCC  sg13_lv_pmos w={w} l={l} ng={ng}
.ends tile_mirror
