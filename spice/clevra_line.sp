* ============================================================================
* clevra_line.sp  --  lumped line section, six L-C cells, Q of 15
* ============================================================================
* Six cells keep the Bragg cutoff near 300 GHz for a quarter wave at 27 GHz,
* so the second and third harmonics still see a line.  The loss sits in the
* series arms, sized for a Q of 15 at f0.

.subckt clevra_line A B GND z0=50 deg=90
.param f0    = 27e9
.param q     = 15
.param cells = 6
.param ltot  = {z0*deg/360/f0}
.param ctot  = {deg/360/(f0*z0)}
.param lcell = {ltot/cells}
.param ccell = {ctot/cells}
.param rcell = {6.283185307*f0*lcell/q}

* half cells at the ends
C0  A   GND {ccell/2}
L1  A   n1  {lcell}
R1  n1  m1  {rcell}
C1  m1  GND {ccell}
L2  m1  n2  {lcell}
R2  n2  m2  {rcell}
C2  m2  GND {ccell}
L3  m2  n3  {lcell}
R3  n3  m3  {rcell}
C3  m3  GND {ccell}
L4  m3  n4  {lcell}
R4  n4  m4  {rcell}
C4  m4  GND {ccell}
L5  m4  n5  {lcell}
R5  n5  m5  {rcell}
C5  m5  GND {ccell}
L6  m5  n6  {lcell}
R6  n6  B   {rcell}
C6  B   GND {ccell/2}
.ends clevra_line
