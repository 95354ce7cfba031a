* npn13G2 unit bias search and small-signal sweep
* ============================================================================
* unit_sweep.sp  --  npn13G2 Nx = 1 unit bias search and AC
* ============================================================================

.include @HEADER@
.temp @TEMP@

* reltol is lowered to 1e-6 because the search stops at 1e-5 of Ic, which
* the default of 1e-3 cannot resolve.
.option reltol=1e-6 abstol=1e-18

* ============================================================================
* Unit under test
* ============================================================================

vcollector  c  0  dc @VCE@
ibase       0  b  dc 1u  ac 1
xunit       c  b  0  0  npn13G2 Nx=1

* Newton from a cold thermal node often fails at 85 C, so it starts with
* the unit 10 K above ambient. Points that still fail need gmin stepping.
.nodeset v(xunit.t)=10

* ============================================================================
* Search and measurement
* ============================================================================

.control

* Vectors live in the const plot only if made before the first analysis,
* so every loop variable is created here and only assigned below.
compose targets values @TARGETS@
let count     = length(targets)
let k         = 0
let n         = 0
let itarget   = 0
let ibias     = 0
let ibprev    = 0
let icnow     = 0
let icprev    = 0
let vbnow     = 0
let err       = 1
let slope     = 1
let step      = 0
let ibfound   = 0
let icfound   = 0
let vbfound   = 0
let y21low    = 0
let h21high   = 0
let y11imag   = 0
let flow      = 0
let fhigh     = 0

while k < count
  let itarget = targets[k]
  if k = 0
    let ibias = itarget / 500
  else
    let ibias = ibfound * itarget / icfound
  end
  let n   = 0
  let err = 1

  * secant on log(Ib) against log(Ic)
  while (n < @ITERATIONS@) & (err > @TOLERANCE@)
    alter ibase dc = $&ibias
    op
    let icnow = -i(vcollector)
    let vbnow = v(b)
    let err   = abs(icnow / itarget - 1)
    let slope = 1
    if n > 0
      let step = ln(ibias / ibprev)
      if abs(step) > 1e-9
        let slope = ln(icnow / icprev) / step
      end
    end
    if slope < 0.3
      let slope = 0.3
    end
    if slope > 1.5
      let slope = 1.5
    end
    let ibprev = ibias
    let icprev = icnow
    let ibias  = ibias * exp(ln(itarget / icnow) / slope)
    let n      = n + 1
  end
  let ibfound = ibprev
  let icfound = icprev
  let vbfound = vbnow

  * small signal at the found bias
  alter ibase dc = $&ibfound
  ac lin 1 @F_GM@ @F_GM@
  let flow    = real(frequency)
  let y21low  = mag(i(vcollector) / v(b))
  ac lin 1 @F_FT@ @F_FT@
  let fhigh   = real(frequency)
  let h21high = mag(i(vcollector))
  let y11imag = imag(1 / v(b))

  echo "UNIT ic $&icfound ib $&ibfound vbe $&vbfound err $&err iterations $&n flow $&flow y21 $&y21low fhigh $&fhigh h21 $&h21high y11imag $&y11imag"
  let k = k + 1
end

.endc
.end
