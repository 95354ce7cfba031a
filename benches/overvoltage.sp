Clevra IREF pins above VCC in power-down
* ============================================================================
* overvoltage.sp  --  IREF pin current above VCC in power-down
* ============================================================================

.include ../spice/clevra_pa.sp
.include tile.sp
.include tile_pc.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* PD is asserted, and every IREF pin is held dv above the VCC pin, as a
* reference source on another rail would hold it. In power-down a pin's only
* path is its series switch, whose NWell is tied to its source on the pin side.
Vsup   vsup   0  {vdd}
Bpdin  pdin   0  V = v(vsup)
Rgen   rfin   0  50
Rload  rfout  0  50
Vdv    dv     0  0
Bmir1  mir1   0  V = v(vccpin) + v(dv)
Bmir2  mir2   0  V = v(vccpin) + v(dv)
Bmir3  mir3   0  V = v(vccpin) + v(dv)

.control
dc vdv 0 0.2 2m
let fixture_vcc_v = v(vccpin)[0]
print fixture_vcc_v
let over = v(dv)
let ipin1 = i(viref1)
let ipin2 = i(viref2)
let ipin3 = i(viref3)
set wr_singlescale
set wr_vecnames
wrdata overvoltage.dat over ipin1 ipin2 ipin3
.endc
.end
