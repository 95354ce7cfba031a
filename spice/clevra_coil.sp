* ============================================================================
* clevra_coil.sp  --  lumped coil, Q of 15 at 27 GHz
* ============================================================================

* ----------------------------------------------------------------------------
* Coil
* ----------------------------------------------------------------------------
* The winding resistance stays explicit so that DC drops are real, and moves
* with the metal's temperature coefficient. The rest of the loss is a
* resistor across the winding, sized for the total Q at f0 and 27 C.

.subckt clevra_coil A B l=100p rdc=0.1 tc1=3.8e-3
.param f0    = 27e9
.param q     = 15
.param xl    = {6.283185307*f0*l}
.param rpar  = {xl/(1/q - rdc/xl)}

* winding
Lw  A  n1  {l}
Rw  n1 B   {rdc} tc1={tc1}

* loss at f0
Rp  A  B   {rpar}
.ends clevra_coil

* ----------------------------------------------------------------------------
* Coil with a conductor beside it
* ----------------------------------------------------------------------------
* The same coil with the inductance lside of a conductor that runs beside its
* winding, coupled to it by their mutual inductance m, whose sign follows the
* currents from A to B and from C to D. Each current is copied through a unit
* inductor, and m times its voltage over unit sits in series with the other
* inductor. A K element is not used, because ngspice loads its coupling into
* an operating point with the integration coefficient of the last transient:
* after a first run, the op of a second one put 24 ohm between the two
* branches of a 12 pH coupling, left in force at the start of that run.

.subckt clevra_coil_coupled A B C D l=100p rdc=0.1 tc1=3.8e-3 lside=10p m=0
.param f0    = 27e9
.param q     = 15
.param xl    = {6.283185307*f0*l}
.param rpar  = {xl/(1/q - rdc/xl)}
.param unit  = 100p

* winding
Vw  A  w1  0
Lw  w1 w2  {l}
Ew  w2 n1  side 0 {m/unit}
Rw  n1 B   {rdc} tc1={tc1}

* loss at f0
Rp  A  B   {rpar}

* conductor beside the winding
Vs  C  s1  0
Ls  s1 s2  {lside}
Es  s2 D   wound 0 {m/unit}

* copies of the two currents
Fw  0  wound  Vw 1
Lcw wound 0   {unit}
Fs  0  side   Vs 1
Lcs side  0   {unit}
.ends clevra_coil_coupled
