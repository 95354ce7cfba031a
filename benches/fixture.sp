* ============================================================================
* fixture.sp  --  tile around the macro, with its reference mirrors
* ============================================================================
* The deck that includes this file drives vsup (the supply at the VCC pin)
* and pdin (logic level of PD), and terminates rfin and rfout itself.

.include tile.sp
.include references.sp

* ----------------------------------------------------------------------------
* Reference currents
* ----------------------------------------------------------------------------
* Long for output resistance and wide for 0.15 V of compliance at slow_cold.
* They run in power-down, as a tile's shared reference does. A deck that sets
* .param refgate = 1 after this file gates them with the PD pin instead, off
* above three quarters of the supply and fully on below a quarter. Each is
* trimmed to its rated current (benches/references.sp). Each is 2000 um wide
* for 1.5 mA and 4000 um for 3.0 mA.
.param refgate  = 0
Brefon     refon     0  V = 1 - {refgate}*min(1, max(0, 2*v(pd)/{vdd} - 0.5))
Vheld1     held1     0  0
Vheld2     held2     0  0
Vheld3     held3     0  0
.if (combined == 0)
Xref1   mir1   refon  vcc  held1  tile_mirror i={iref1} w=2000u l=1u ng=200
Xref2   mir2   refon  vcc  held2  tile_mirror i={iref2} w=2000u l=1u ng=200
.endif
Xref3   mir3   refon  vcc  held3  tile_mirror i={iref3} w=4000u l=1u ng=400

* clevra_pc, after every device of clevra_pa's tile (benches/tile_pc.sp)
.include tile_pc.sp
.if (combined == 1)
Vheld4     held4     0  0
Xref1   mir1   refon  vcc  held1  tile_mirror i={iref1} w=4000u l=1u ng=400
Xref2   mir2   refon  vcc  held2  tile_mirror i={iref2} w=4000u l=1u ng=400
Xref4   mir4   refon  vcc  held4  tile_mirror i={iref4} w=4000u l=1u ng=400
.endif
