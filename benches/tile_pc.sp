* ============================================================================
* tile_pc.sp  --  clevra_pc and its fourth reference pin in the tile
* ============================================================================
* A deck includes this file after every device of clevra_pa's tile and
* fixture. ngspice expands the instances of an .if block whether it is
* chosen or not, and each mismatch draw takes the next number of the seed, so
* clevra_pc placed any earlier would change every seeded figure of clevra_pa.
* clevra_pc's IREF3A is the tile's iref3 and its IREF3B the tile's iref4.
.include ../spice/clevra_pc.sp
.if (combined == 1)
Viref4  mir4  iref4  0
Xdut  rfin  rfout  vccpin  0  iref1  iref2  iref3  iref4  pd  clevra_pc
.endif
