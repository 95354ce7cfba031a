Clevra collector peaks across the mode changes
* ============================================================================
* enable.sp  --  collector peaks through each mode change at the rated input
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp
.include rating.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The enable run starts from the powered-down operating point, which stands
* for a power-down long enough for every bias node to empty while the
* fixture's mirrors hold the IREF pins at VCC. The 27 GHz tone ramps on from
* 0.1 to 0.3 ns at the datasheet's input rating (drive_dbm), and pdin falls
* from 2.35 to 2.45 ns, through the fixture's PD buffer. The run goes on 25 ns
* past the enable, and enable checks that every collector has settled by its
* last nanosecond.
*
* A second run, the modes run, starts from the enabled, quiescent operating
* point with the tone off. The tone steps on at the same drive_dbm with the
* 0.1 ns envelope edge of benches/burst.sp, from 0.9 to 1 ns, where its phase
* is zero as at the burst's edge (the burst onset). Once the collectors have
* settled under the tone, the burst ends with the same edge and restarts gap
* later (the burst restart), timed between the edges' 50 % points, as a link
* that keys its carrier does. The restart is fixed at 7 ns and the end moves
* with the gap, so a gap of up to 2 ns still leaves 4 ns of settled drive
* after the onset. The carrier runs on through the gap, and its phase is
* zero at the restart's 50 % point. pdin rises from 10.95 to 11.05 ns under
* the tone (the PD command), 4 ns after the restart, and the run ends 8 ns
* after the command at the fast corners (pd_run, below). In a trial run at
* -9.5 dBm that went on 30 ns after the onset and 25 ns after the command,
* each collector's peak moved at most 0.6 mV between the two 1 ns windows
* before 4 ns after the onset, at fast_cold and fast_hot, and 0.8 mV before
* 7 ns after the command (fast_hot, the slower turn-off; 0.2 mV at 8 ns),
* against the 2 mV of enable's checks.
* The arrays' slower heating leaves the PD peak 0.7 mV (fast_cold) and
* 0.4 mV (fast_hot) below that trial's, whose command came 30 ns after the
* onset. These trials ran on clevra_pa, and clevra_pc's command comes 6 ns
* after the restart (below).
*
* The gap defaults to each macro's own that lifted the restart's peak most in
* the sweep of make burst-gap (doc/burst_gap.md, and with MACRO=pc
* doc/clevra_pc_burst_gap.md): 0.1 ns for clevra_pa and 0.15 ns for
* clevra_pc.
*
* Each macro is driven at its input rating (benches/rating.sp).
.param f0           = 27e9
.param drive_dbm    = {rating_dbm}
.param agen         = {sqrt(8*50*1e-3*pow(10, drive_dbm/10))}
.csparam drive_dbm   = {drive_dbm}
.param gap          = {combined ? 0.15e-9 : 0.1e-9}
.csparam gap        = {gap}

* Run after the PD command
* Each macro's first driver is the last to turn off, as its 2 um shunt
* empties the largest bias bypass, and its collector's peak settles last,
* first falling with its swing and then rising with its DC level. That tail
* is slower at the lower supplies and slower processes, and the corners are
* told apart by their supply (1.32 V fast, 1.2 V typical, 1.08 V slow), the
* only corner figure besides temperature that the deck can read. clevra_pa's
* C1 moved 3.06 mV over the last 1 ns at typical 8 ns after the command and
* 0.92 mV 9 ns after it, and 1.07 mV 17 ns after it at slow_hot, the slower
* slow corner. clevra_pc's C1 moved 0.99 mV 12 ns after its command at
* typical, and at the fast corners its collectors moved 0.25 mV at most
* 10 ns after it, on the nominal parts and the 8 seeds of fast_cold, with
* every peak as at 22 ns (doc/notes/enable-typical-settle.md).
.param pd_run       = {combined ? (vdd > 1.26 ? 10e-9 : vdd > 1.14 ? 12e-9 : 22e-9)
+                               : (vdd > 1.26 ? 8e-9 : vdd > 1.14 ? 9e-9 : 17e-9)}
.csparam pd_run     = {pd_run}
Vsup   vsup   0  {vdd}
Vpdsel pdsel  0  pwl(0 1 2.35n 1 2.45n 0)
Varm   arm    0  1
Bpdin  pdin   0  V = v(vsup)*v(arm)*v(pdsel)
Vramp  ramp   0  pwl(0 0 0.1n 0 0.3n 1)
Bgen   gen    0  V = {agen}*v(ramp)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The termination of benches/ruggedness.sp: gamma = (vswr - 1)/(vswr + 1) at
* the angle phase (degrees), seen at RFOUT through a lossless 50 ohm line into
* vswr x 50 ohm, whose current is written with the modes run so that the
* reflection that RFOUT saw can be read back. At the default vswr = 1 RFOUT
* sees the plain 50 ohm resistor instead. A matched line gave the same load,
* but its own timestep control moved the collector peaks at typical by up to
* 0.3 mV and cost 26 % more CPU time. Both are control parameters as well,
* because signoff sim --at sets only a parameter that the deck writes in braces
* of its own.
.param phase        = 0
.param vswr         = 1
.param delay        = {(180 - phase/2)/(360*f0)}
.csparam vswr       = {vswr}
.csparam phase      = {phase}
.if (vswr == 1)
Rload  rfout  0      50
.else
Vout   rfout  line   0
Tload  line   0      end  0  z0=50 td={delay}
Rend   end    0      {50*vswr}
.endif

* The tone is on for all but the first 0.1 ns of the enable run and the first
* 0.9 ns of the modes run, so both step at 1 ps, as compress does for the
* collector peaks. The hold stays in force for the modes run, whose enabled
* operating point it leaves as the first one solved it (within 1 uV at every
* collector at fast_cold). Both transients put 1 Gohm from every node to
* ground (rshunt), about 1 nA at the supply. Without it the enable run of
* mismatch seed 7 at fast_cold stopped at its second step from the
* powered-down operating point (timestep too small on a stage 2 unit), and
* with gmin at 1e-10 S seed 5 did so in its place. With the shunt every seed
* ran at fast_cold, and its collector peaks moved by less than 0.02 mV.
.control
alter varm dc = 0
.include fixture_trim.sp
op
.include fixture_figures.sp
.include fixture_hold.sp
alter varm dc = 1
save v(gen) v(rfout) v(pdin) v(pd) v(iref1) v(iref2) v(iref3)
if vswr > 1
  save i(vout)
end

* clevra_pc's array A is written as vce, as clevra_pa's output stage, and
* array B as vceb. Each array's VO is written with the VCC pin, for its drop,
* and viso, the two collector ports apart, is the voltage across Riso and
* Ciso in series.
if combined = 1
  save v(iref4) v(vccpin) v(xdut.voa) v(xdut.vob)
  save v(xdut.c1) v(xdut.c2) v(xdut.c3a) v(xdut.c3b) v(xdut.e1) v(xdut.e2) v(xdut.e3a) v(xdut.e3b)
else
  save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e1) v(xdut.e2) v(xdut.e3)
end
option rshunt=1e9
tran 1p 27.4n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let pdin  = v(pdin)
let pd    = v(pd)
let src   = v(gen)
let out   = v(rfout)
let vce1  = v(xdut.c1) - v(xdut.e1)
let vce2  = v(xdut.c2) - v(xdut.e2)
let iref1 = v(iref1)
let iref2 = v(iref2)
let iref3 = v(iref3)
set wr_singlescale
set wr_vecnames
if combined = 1
  let vce   = v(xdut.c3a) - v(xdut.e3a)
  let vceb  = v(xdut.c3b) - v(xdut.e3b)
  let iref4 = v(iref4)
  let vcc   = v(vccpin)
  let voa   = v(xdut.voa)
  let vob   = v(xdut.vob)
  let viso  = v(xdut.c3a) - v(xdut.c3b)
  wrdata enable.dat pdin pd src out vce1 vce2 vce vceb iref1 iref2 iref3 iref4 vcc voa vob viso
else
  let vce   = v(xdut.c3) - v(xdut.e3)
  wrdata enable.dat pdin pd src out vce1 vce2 vce iref1 iref2 iref3
end

* clevra_pc's first driver settles more slowly after a restart. After gaps of
* 0.35 and 0.5 ns at fast_cold its C1 peak still moved 2.1 mV over the last
* 1 ns before a command at 11 ns, so its command comes 2 ns later.
if combined = 1
  alter @vpdsel[pwl] = [ 0 0 12.95n 0 13.05n 1 ]
else
  alter @vpdsel[pwl] = [ 0 0 10.95n 0 11.05n 1 ]
end
let burst_fall = 6.95e-9 - gap
let burst_off  = 7.05e-9 - gap
alter @vramp[pwl] = [ 0 0 0.9n 0 1n 1 $&burst_fall 1 $&burst_off 0 6.95n 0 7.05n 1 ]
save v(ramp)

* clevra_pc's drivers turn off more slowly. With the drivers' damped
* mirrors, C1 at slow_cold still moved 4.2 mV and C2 at slow_hot 2.3 mV
* between the two 1 ns windows before 16 ns after the command, and both
* settle within enable's 2 mV by 22 ns. The stop is printed, because
* clevra/enable.py checks the run's end against it.
if combined = 1
  let modes_stop = 13e-9 + pd_run
else
  let modes_stop = 11e-9 + pd_run
end
let modes_stop_ns = 1e9*modes_stop
print modes_stop_ns
tran 1p $&modes_stop
let modes_end_ns = 1e9*time[length(time)-1]
print modes_end_ns
let pdin  = v(pdin)
let pd    = v(pd)
let env   = v(ramp)
let src   = v(gen)
let out   = v(rfout)
if vswr > 1
  let iout = i(vout)
  set load_current = ( iout )
else
  set load_current = ( )
end
let vce1  = v(xdut.c1) - v(xdut.e1)
let vce2  = v(xdut.c2) - v(xdut.e2)
if combined = 1
  let vce   = v(xdut.c3a) - v(xdut.e3a)
  let vceb  = v(xdut.c3b) - v(xdut.e3b)
  let vcc   = v(vccpin)
  let voa   = v(xdut.voa)
  let vob   = v(xdut.vob)
  let viso  = v(xdut.c3a) - v(xdut.c3b)
  wrdata modes.dat pdin pd env src out $load_current vce1 vce2 vce vceb vcc voa vob viso
else
  let vce   = v(xdut.c3) - v(xdut.e3)
  wrdata modes.dat pdin pd env src out $load_current vce1 vce2 vce
end
.endc
.end
