Clevra small-signal S-parameters, 0.1 to 60 GHz
* ============================================================================
* sparam.sp  --  S-parameters, stability factor and bias point
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
Vsup   vsup   0  {vdd}
Vpdin  pdin   0  0
Vport1 rfin   0  dc 0 ac 1 portnum 1 z0 50
Vport2 rfout  0  dc 0 ac 1 portnum 2 z0 50

.control
.include fixture_trim.sp
op

* bias point
* Each bias node is read at its IREF pin, one on-switch away, because the
* extracted core's inner nets are not reachable through the macro. The post
* script takes each pin's distance below the VCC pin from these lines.
if combined = 1
  let ic1_ma   = -1000*i(l.xdut.xlc1.lw)
  let ic2_ma   = -1000*i(l.xdut.xlc2.lw)
  let ic3_ma   = -1000*i(l.xdut.xlc3a.lw)
  let ic3b_ma  = -1000*i(l.xdut.xlc3b.lw)
  let ratio1   = -i(l.xdut.xlc1.lw)/i(viref1)
  let ratio2   = -i(l.xdut.xlc2.lw)/i(viref2)
  let ratio3   = -i(l.xdut.xlc3a.lw)/i(viref3)
  let ratio3b  = -i(l.xdut.xlc3b.lw)/i(viref4)
  let iref4_v  = v(iref4)
  let ve3b_mv  = 1000*v(xdut.e3b)
  let ve3_mv   = 1000*v(xdut.e3a)
  print ic3b_ma ratio3b iref4_v ve3b_mv
else
  let ic1_ma   = -1000*i(l.xdut.xlc1.lw)
  let ic2_ma   = -1000*i(l.xdut.xlc2.lw)
  let ic3_ma   = -1000*i(l.xdut.xlc3.lw)
  let ratio1   = -i(l.xdut.xlc1.lw)/i(viref1)
  let ratio2   = -i(l.xdut.xlc2.lw)/i(viref2)
  let ratio3   = -i(l.xdut.xlc3.lw)/i(viref3)
  let ve3_mv   = 1000*v(xdut.e3)
end
let iref1_v  = v(iref1)
let iref2_v  = v(iref2)
let iref3_v  = v(iref3)
let vcc_v    = v(vccpin)
let vsup_v   = v(vsup)
let ve1_mv   = 1000*v(xdut.e1)
let ve2_mv   = 1000*v(xdut.e2)
print ic1_ma ic2_ma ic3_ma ratio1 ratio2 ratio3
print iref1_v iref2_v iref3_v vcc_v vsup_v
.include fixture_figures.sp

* DC drop across each emitter return
print ve1_mv ve2_mv ve3_mv

* two-port, 0.1 GHz grid
sp lin 600 0.1e9 60e9
set wr_singlescale
set wr_vecnames
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
