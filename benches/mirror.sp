Clevra IREF pin impedance, 10 MHz to 200 GHz
* ============================================================================
* mirror.sp  --  driving-point impedance of each IREF pin
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Rgen   rfin   0  50
Rload  rfout  0  50

* test currents into the pins, one at a time
Iac1   0  iref1  dc 0 ac 0
Iac2   0  iref2  dc 0 ac 0
Iac3   0  iref3  dc 0 ac 0

.control
op

* A failed operating point leaves its plot empty. The run exits here, so
* that the sweeps, which solve the same point again, write no data.
set op_failed
if length(v(iref1)) = 1
  unset op_failed
end
if $?op_failed
  echo "mirror: the operating point failed"
  quit 1
end

* one sweep a pin
* Each sweep must make a plot of its own, because a failed one would leave
* the previous pin's plot current and its vector would be read twice.
foreach pin 1 2 3
  alter iac$pin acmag=1
  ac dec 40 10meg 200g
  strcmp missed $curplot ac$pin
  if $missed <> 0
    echo "mirror: the sweep of IREF$pin failed"
    quit 1
  end
  let z$pin = mag(v(iref$pin))
  alter iac$pin acmag=0
end

* the three pins side by side, on the last sweep's frequencies
let z1 = ac1.z1
let z2 = ac2.z2
set wr_singlescale
set wr_vecnames
wrdata mirror.dat z1 z2 z3
.endc
.end
