Clevra IREF pin impedance, 10 MHz to 200 GHz
* ============================================================================
* mirror.sp  --  driving-point impedance of each IREF pin
* ============================================================================

.include ../spice/clevra_pa.sp
.include tile.sp
.include tile_pc.sp
.include references.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Rgen   rfin   0  50
Rload  rfout  0  50

* ----------------------------------------------------------------------------
* Two sources for each pin
* ----------------------------------------------------------------------------
* The fixture's mirrors, and the least capacitive 1:1 kit mirror that keeps
* 0.15 V of compliance at slow_cold (tables/source_mos.md). The control block
* connects one set at a time through its resistors, 10 mohm closed and 1 Gohm
* open, and runs the other set's masters at 1 %. clevra_pc's IREF1 and IREF2
* take 3.0 mA, so their mirrors are those of IREF3, and its IREF3B (the
* tile's pin 4) has a pair of its own.
*
* The open set is not turned off. With no current its diodes and output
* devices held their nodes on picoamperes of leakage, and on some seeds gmin
* stepping then failed and the operating point came from the transient
* fallback (Well tie of clevra_pc's driver switches).
.param fixw12    = {combined ? 4000u : 2000u}
.param fixng12   = {combined ? 400 : 200}
.param smallw12  = {combined ? 1660u : 830u}
.param smallng12 = {combined ? 166 : 83}
Vfixon         fixon         0  1
Vsmallon       smallon       0  0.01
Vheldfixture1  heldfixture1  0  0
Vheldfixture2  heldfixture2  0  0
Vheldfixture3  heldfixture3  0  0
Vheldsmall1    heldsmall1    0  0
Vheldsmall2    heldsmall2    0  0
Vheldsmall3    heldsmall3    0  0
Xfixture1 fix1     fixon    vcc  heldfixture1  tile_mirror i={iref1} w={fixw12}   l=1u   ng={fixng12}
Xfixture2 fix2     fixon    vcc  heldfixture2  tile_mirror i={iref2} w={fixw12}   l=1u   ng={fixng12}
Xfixture3 fix3     fixon    vcc  heldfixture3  tile_mirror i={iref3} w=4000u      l=1u   ng=400
Xsmall1   small1   smallon  vcc  heldsmall1    tile_mirror i={iref1} w={smallw12} l=0.6u ng={smallng12}
Xsmall2   small2   smallon  vcc  heldsmall2    tile_mirror i={iref2} w={smallw12} l=0.6u ng={smallng12}
Xsmall3   small3   smallon  vcc  heldsmall3    tile_mirror i={iref3} w=1660u      l=0.6u ng=166
Rfix1     fix1     mir1  10m
Rfix2     fix2     mir2  10m
Rfix3     fix3     mir3  10m
Rsmall1   small1   mir1  1G
Rsmall2   small2   mir2  1G
Rsmall3   small3   mir3  1G
.if (combined == 1)
Vheldfixture4  heldfixture4  0  0
Vheldsmall4    heldsmall4    0  0
Xfixture4 fix4     fixon    vcc  heldfixture4  tile_mirror i={iref4} w=4000u      l=1u   ng=400
Xsmall4   small4   smallon  vcc  heldsmall4    tile_mirror i={iref4} w=1660u      l=0.6u ng=166
Rfix4     fix4     mir4  10m
Rsmall4   small4   mir4  1G
.endif

* test currents into the pins, one at a time
Iac1   0  iref1  dc 0 ac 0
Iac2   0  iref2  dc 0 ac 0
Iac3   0  iref3  dc 0 ac 0
.if (combined == 1)
Iac4   0  iref4  dc 0 ac 0
.endif

.control
* Each sweep must make a plot of its own, because a failed one would leave
* the previous pin's plot current and its vector would be read twice. A
* failed operating point leaves its plot empty, and the run exits there.
set wr_singlescale
set wr_vecnames
set mirror_pins = ( 1 2 3 )
if combined = 1
  set mirror_pins = ( 1 2 3 4 )
end
foreach source fixture small

  * each source trimmed as benches/fixture_trim.sp trims the fixture's
  op
  foreach pin $mirror_pins
    let held   = v(held$source$pin)
    let diode  = i(v.x{$source}{$pin}.vdiode)
    let output = i(v.x{$source}{$pin}.vout)
    let held   = held + (diode - held - output)*diode/output
    alter vheld$source$pin dc = $&held
  end

  op
  set op_failed
  if length(v(iref1)) = 1
    unset op_failed
  end
  if $?op_failed
    echo "mirror: the operating point with the $source sources failed"
    quit 1
  end
.include fixture_figures.sp
  foreach pin $mirror_pins
    alter iac$pin acmag=1
    set before = $curplot
    ac dec 40 10meg 200g
    strcmp same $curplot $before
    if $same = 0
      echo "mirror: the sweep of IREF$pin with the $source sources failed"
      quit 1
    end
    let {$source}_z$pin = mag(v(iref$pin))
    set sweep{$source}$pin = $curplot
    alter iac$pin acmag=0
  end

  * the other set of sources
  foreach pin $mirror_pins
    alter rfix$pin resistance = 1e9
    alter rsmall$pin resistance = 1e-2
  end
  alter vfixon dc = 0.01
  alter vsmallon dc = 1
end

* every pin and source side by side, on the last sweep's frequencies
let fixture_z1 = {$sweepfixture1}.fixture_z1
let fixture_z2 = {$sweepfixture2}.fixture_z2
let fixture_z3 = {$sweepfixture3}.fixture_z3
let small_z1   = {$sweepsmall1}.small_z1
let small_z2   = {$sweepsmall2}.small_z2
if combined = 1
  let fixture_z4 = {$sweepfixture4}.fixture_z4
  let small_z3   = {$sweepsmall3}.small_z3
  wrdata mirror.dat fixture_z1 fixture_z2 fixture_z3 fixture_z4 small_z1 small_z2 small_z3 small_z4
else
  wrdata mirror.dat fixture_z1 fixture_z2 fixture_z3 small_z1 small_z2 small_z3
end
.endc
.end
