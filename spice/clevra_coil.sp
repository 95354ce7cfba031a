* ============================================================================
* clevra_coil.sp  --  lumped coil, Q of 15 at 27 GHz
* ============================================================================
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
