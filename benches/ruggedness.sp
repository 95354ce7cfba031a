Clevra ruggedness at 27 GHz into a mismatched load
* ============================================================================
* ruggedness.sp  --  collector peak into a mismatched load
* ============================================================================

* clevra.ruggedness runs this deck once a phase and VSWR, with the kit header
* and the extracted core of a compress run in place of the clevra_pa include,
* and with drive_dbm, phase and vswr set on their own lines.
.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Available power drive_dbm from 0.8 ns to the end, after a 0.5 ns ramp. The
* envelope holds the open-circuit amplitude, sqrt(8 x 50 ohm x P).
.param f0        = 27e9
.param drive_dbm = -10
.param phase     = 0
.param vswr      = 2
.param amplitude = {sqrt(0.4*pwr(10, drive_dbm/10))}
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Venv   env    0  pwl(0 0  0.3n 0  0.8n {amplitude}  20n {amplitude})
Bgen   gen    0      V = v(env)*sin(6.283185307*f0*time)
Rgen   gen    rfin   50

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* gamma = (vswr - 1)/(vswr + 1) at the angle phase (degrees), seen at RFOUT
* through a lossless 50 ohm line, so that the harmonics also see a line. The
* line ends in vswr x 50 ohm rather than 50/vswr ohm because 180 - phase/2
* degrees of it then reach every phase from 0 to 315 degrees with no wrap
* and no line of zero length.
.param delay = {(180 - phase/2)/(360*f0)}
Vout   rfout  line   0
Tload  line   0      end  0  z0=50 td={delay}
Rend   end    0      {50*vswr}

* Every collector is read against its own emitter port, as compress reads it,
* because BVCEO binds the drivers as well as the output stage.
.control
save v(gen) v(rfout) v(end) i(vout)
save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.e1) v(xdut.e2) v(xdut.e3)
tran 0.5p 20n
let tran_end_ns = 1e9*time[length(time)-1]
print tran_end_ns
let src  = v(gen)
let out  = v(rfout)
let iout = i(vout)
let far  = v(end)
let vce  = v(xdut.c3) - v(xdut.e3)
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.e2)
set wr_singlescale
set wr_vecnames
wrdata run.dat src out iout far vce vce1 vce2
.endc
.end
