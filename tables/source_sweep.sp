* sg13_lv_pmos 1:1 mirror as an IREF pin source
* ============================================================================
* source_sweep.sp  --  PMOS mirror output against finger count
* ============================================================================

.include @HEADER@
.temp @TEMP@
.option reltol=1e-6

.param length  = @LENGTH@
.param finger  = @FINGER@
.param fingers = @FIRST@

vcc      vcc     0       dc @SUPPLY@

* ============================================================================
* Output with its gate held at the pin current
* ============================================================================

* fservo feeds the held drain current into the gate node and iservo draws the
* pin current from it, so the gate settles where i(vhold) equals the pin
* current, in one Newton solve and without a search loop.
vhold    hold    0       dc @PIN@
xhold    hold    gate    vcc  vcc  sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}
fservo   0       gate    vhold 1
iservo   gate    0       dc @CURRENT@
vfar     far     0       dc @FAR@
xfar     far     gate    vcc  vcc  sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}

* ============================================================================
* 1:1 mirror, master diode on its own current
* ============================================================================

imaster  master  0       dc @CURRENT@
xmaster  master  master  vcc  vcc  sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}
vpin     pin     0       dc @PIN@ ac 1
xpin     pin     master  vcc  vcc  sg13_lv_pmos w={fingers*finger} l={length} ng={fingers}

* Newton from zero gates needs gmin stepping on most candidates.
.nodeset v(gate)=0.5 v(master)=0.5

* ============================================================================
* Finger sweep
* ============================================================================

.control

* Vectors live in the const plot only if made before the first analysis,
* so every loop variable is created here and only assigned below. None of
* them is named after a node, which the op and ac plots hold as vectors.
* A vector of one value is a scalar that cannot be indexed, so the list
* starts with a 0 that the loop skips.
compose counts values 0 @COUNTS@
let total     = length(counts)
let k         = 1
let count     = 0
let vgate     = 0
let iheld     = 0
let ifar      = 0
let imirror   = 0
let fpin      = 0
let yimag     = 0

while k < total
  let count = counts[k]
  alterparam fingers = $&count
  reset
  op
  let vgate   = v(gate)
  let iheld   = i(vhold)
  let ifar    = i(vfar)
  let imirror = i(vpin)

  * pin admittance, current into the drain from vpin
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let fpin  = real(frequency)
  let yimag = -imag(i(vpin))

  echo "SOURCE fingers $&count gate $&vgate held $&iheld far $&ifar mirror $&imirror frequency $&fpin yimag $&yimag"
  let k = k + 1
end

.endc
.end
