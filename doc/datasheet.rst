Clevra 27 GHz power amplifier
=============================

Clevra is a power amplifier hard macro on IHP SG13G2 for the contactless
chip-to-chip link between accelerator tiles. It gives at least 4 dBm of
output power at 1 dB compression at 27 GHz from a 1.2 V supply, and it has a
power-down pin so that the link can idle between bursts. Three
common-emitter stages of npn13G2 units are matched by series L-C networks,
and each stage has its own current-mirror bias with MOS power-down switches.

Every figure in this datasheet names the run that made it and says whether
it comes from the extracted core, the schematic or the Verilog-A model.
Unless a section says otherwise, the figures come from one whole sign-off
run, the CI run of commit 84db7dd on a clean clone, in which every row
simulated the extracted core between the lumped coils and lines, with the
drawn wiring's series R and L at the core's ports. Each plot's caption names
that run. The tables of sections 2, 5, 7 and 9 and the input rating of
section 3 are written from its run folders by `make datasheet`
(clevra/characteristics.py), and the plots by
clevra/plots.py and clevra/records.py. The tables of section 11, and the
load rating of section 3 taken from them, come from a run of their own,
named there, and are written by `make ruggedness` (clevra/ruggedness.py).

1. Block diagram
----------------

The signal runs from RFIN to RFOUT through the three stages. Coils (L) and
lines (TL) are lumped models outside the drawn core, and everything else is
inside clevra_core.

.. code-block:: text

                                      VD                       VD                       VO
                                       |                        |                        |
                                      Lc1                      Lc2                      Lc3
                                       |                        |                        |
   RFIN --+-- TLin --INL--Cc1--+--Q1--C1--Ls1--M1--Cc2--+--Q2--C2--Ls2--M2--Cc3--+--Q3--C3-- TLout --OUTL--+--Cb3-- RFOUT
          |                    |                        |                        |                         |
         Cin                 BIAS1                    BIAS2                    BIAS3                     Cout
         GND               IREF1 PD                 IREF2 PD                 IREF3 PD                     GND
                             E1                       E2                       E3

Stage 1 has 6 units at 4.5 mA, stage 2 has 12 units at 9 mA, and stage 3
has 36 units at 27 mA, each unit an npn13G2 of one emitter at 0.75 mA with
its own base ballast. Each mirror copies its IREF pin's current by the ratio
of units to reference units (3, 6 and 9), with 2, 2 and 4 reference units.
The reference units' collectors are on the IREF pin, and a PMOS series
switch closes each mirror's diode connection from the pin to the bias node
that feeds every ballast, so the switch carries only base current. An NMOS
shunt empties the bias node in power-down.
VD is the drivers' supply, 12.5 ohm of rppd below VCC inside the core and
bypassed there by 10 pF undamped and 10 pF damped. VO is the output choke's
supply, 6 ohm of rppd below VCC inside the core and bypassed there by 4 pF.

2. Pins
-------

The macro clevra_pa has the pins below, in this order.

=====================  ==============  ================================================
Pin                    Kind            Description
=====================  ==============  ================================================
RFIN                   RF input        50 ohm, DC-blocked inside, 2 kohm to GND
RFOUT                  RF output       50 ohm, DC-blocked inside, 2 kohm to GND
VCC                    supply          1.08 to 1.32 V
GND                    ground          emitters, substrate, RF ground
IREF1, IREF2, IREF3    current input   1.5, 1.5 and 3.0 mA into the pin when enabled
PD                     CMOS input      high (VCC) powers down, low enables
=====================  ==============  ================================================

PD is the gates of the three series and three shunt power-down switches.
The table below gives the pin's large-signal capacitance, as the charge that
the kit buffer sg13g2_buf_8 of the test fixture takes from the pin on the
enable edge over the swing, and the edge that this buffer gives the pin. It
comes from the transistor run of the model bench at each corner.

.. pd pin begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

=========  ================  =======================  =====================
Corner     capacitance (pF)  delay from command (ns)  fall, 90 to 10 % (ns)
=========  ================  =======================  =====================
typical    0.45              0.18                     0.26
slow_hot   0.45              0.27                     0.40
slow_cold  0.48              0.27                     0.37
fast_hot   0.42              0.14                     0.21
fast_cold  0.45              0.13                     0.18
=========  ================  =======================  =====================

.. pd pin end

3. Absolute maximum ratings
---------------------------

Every npn13G2 breaks down near 1.6 V, so the collector-emitter voltage of
each stage must never exceed 1.6 V peak. The output load line, the drop
resistor at VO, the VD resistor ahead of the driver chokes and the bias hold
every collector below that at the 1-dB point at every corner (section 5,
rows vce_peak, vce1_peak and vce2_peak). Drive beyond the 1-dB point is
covered by the input rating below. At the fast corners' 50 ohm 1-dB drive
a load of up to 1.2:1 VSWR at RFOUT, at any phase, keeps every collector
within 1.6 V, at most 1.582 V on stage 3 at fast_cold and 225 degrees
(make ruggedness of commit 127ac14 on the extracted core, section 11). That
is the largest VSWR of the grid tried at which every phase held, so the
rating is bounded by that grid. A 2:1 VSWR load, the design target, takes
the output collector to 1.739 V at some phases, so such a load is outside
this rating at that drive. The drivers' collectors stay within 1.568 V at
every phase of the 2:1 load.

The ratings are given in the table below.

==============================================  ====================
Rating                                          Limit
==============================================  ====================
Collector-emitter voltage of every stage, peak  1.6 V
Load VSWR at RFOUT, any phase, 1-dB drive       1.2:1
Available input power at RFIN, 50 ohm load      input rating below
==============================================  ====================

The macro is driven by the tile's own transmitter, whose level moves with
its corner and temperature, so the input is rated over all corners and not
at each corner's own 1-dB point. The input rating is the largest available
input power into a 50 ohm load at which every collector (C1, C2 and C3,
each against its own emitter port) stays within 1.6 V at every corner. The
compress bench steps the drive from -24 to 4 dBm, in 0.5 dB steps from
-13.5 to -5 dBm and then at 1 and 4 dBm, which carries every corner at least
10 dB past its 1-dB input. The input at which a collector first reaches
1.6 V is interpolated between two steps, linear in dB, and a corner at
which no collector reaches 1.6 V holds up to the top of the drive. The
design target is a rating at least 2 dB above the 1-dB input of each fast
corner. The table below gives each corner's figures and each choke's DC
current at the rated input, interpolated in the same way. The largest of
these currents, or that at the fast corners' 1-dB input where it is
higher, is the current of the layout's current-density report (section 8).

.. input rating begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

=========  ================  ==============  ===========  ==============  ==================  ==================  ==================
Corner     1-dB input (dBm)  First at 1.6 V  Input (dBm)  Past 1 dB (dB)  Lc1 at rating (mA)  Lc2 at rating (mA)  Lc3 at rating (mA)
=========  ================  ==============  ===========  ==============  ==================  ==================  ==================
typical    -9.85             none            above 4.00                   4.91                11.03               32.78
slow_hot   -8.94             none            above 4.00                   4.65                9.65                27.58
slow_cold  -10.85            none            above 4.00                   4.55                9.98                30.15
fast_hot   -8.05             C2              -6.39        1.65            5.18                11.77               33.76
fast_cold  -11.24            C2              -9.39        1.85            5.17                12.95               39.72
largest                                                                   5.18                12.95               39.72
=========  ================  ==============  ===========  ==============  ==================  ==================  ==================

The input rating is -9.39 dBm of available power, set by collector C2 at
fast_cold. It lies 1.34 dB below the 1-dB input of fast_hot and 1.86 dB
above the 1-dB input of fast_cold, so the design target of 2 dB above each
fast corner's 1-dB input is not met.

.. input rating end

No other rating was characterised. The supply and temperature ranges of
section 4 are the ranges that were simulated, not ratings.

4. Operating conditions
-----------------------

The macro is specified over the conditions below. The five corners of
section 5 are the process corners at the ends of these ranges.

=========================  ==========================  ==========================================
Condition                  Range                       Note
=========================  ==========================  ==========================================
Supply VCC                 1.08 to 1.32 V              through the tile's grid, 0.5 nH and 0.2 ohm
Temperature                -20 to 85 C
IREF1, IREF2, IREF3        1.5, 1.5, 3.0 mA            from a PMOS mirror on VCC, 0.15 V of compliance
PD                         0 or VCC                    CMOS levels
Source and load            50 ohm
=========================  ==========================  ==========================================

The corners are typical (tt, 1.2 V, 27 C), slow_hot and slow_cold (ss,
1.08 V, 85 and -20 C, with the resistor, capacitor and HBT corners at wcs),
and fast_hot and fast_cold (ff, 1.32 V, 85 and -20 C, at bcs).

5. Electrical characteristics
-----------------------------

The table gives every row of the specification at each corner. Mismatch
rows give the range over 8 fixed seeds at the corner where the figure is
worst: slow_hot for S21 and OP1dB, fast_hot and fast_cold for the
collector peaks, and typical for the quiescent power, where the
specification holds it. A row held at fewer corners has empty cells at the
others. The wake-up time runs from the PD
command (the buffer's input edge) to the last entry into the 1 dB band
around the gain of a run that is enabled throughout, both read at the same
time step.

The power-down current is the supply and IREF current at the powered-down
operating point, held at 85 C at slow_hot and fast_hot, where the
specification holds it. It is 0.019 uA at slow_hot and 1.23 uA at fast_hot
(supply bench, CI run of commit 84db7dd on the extracted core). It is the off-leakage of the PMOS
series switches, which carry the IREF pin's voltage in power-down. They are
drawn as 8, 10 and 20 fingers of 10 um at L = 0.13 um, 380 um in all, the
finger width at which tables/switch_mos.md is made. That table's 3.25 nA/um
at mos_ff and 85 C gives 1.24 uA for them.

Each IREF pin sits at least 0.159 V below the VCC pin at every corner (row
iref_headroom, least at slow_cold, where the VCC pin is lowest), within the
0.15 V of compliance of section 4.

.. characteristics begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

==================  ==================  =============================  =============================  =========  =============================  =============================
Row                 Limit               typical                        slow_hot                       slow_cold  fast_hot                       fast_cold
==================  ==================  =============================  =============================  =========  =============================  =============================
s21_27g             >= 10 dB            18.41                          15.07                          18.2       17.77                          21.1
s21_band            >= 7 dB             17.54                          14                             17.13      17.13                          20.45
s11_band            <= -7 dB            -11.62                         -10.06                         -10.7      -12.47                         -13.11
s22_band            <= -5 dB            -8.978                         -8.959                         -9.623     -8.355                         -9.006
mu                  >= 1                1.053                          1.048                          1.049      1.058                          1.058
op1db               >= 4 dBm            7.481                          5.053                          6.251      8.672                          8.773
vce_peak            <= 1.6 V            1.328                          1.112                          1.173      1.491                          1.529
startup             <= 1 mV             0.0007995                      6.518e-05                      0.0003102  0.002111                       0.002012
wakeup              <= 50 ns            5.296                          6                              6.889      3.926                          4.556
pd_current          <= 2 uA                                            0.01925                                   1.231
quiescent           <= 60 mW            54.05
function_typical    >= 10 dB            18.37
function            >= 10 dB            18.37                          15.05                          18.13      17.77                          21.02
model_gain          <= 0.5 dB           0.05637                        0.009511                       0.07856    0.01667                        0.1136
s21_27g_mismatch    >= 10 dB                                           14.75 to 15.33 over 8 samples
op1db_mismatch      >= 4 dBm                                           4.758 to 5.134 over 8 samples
vce_peak_mismatch   <= 1.6 V                                                                                     1.484 to 1.494 over 8 samples  1.517 to 1.534 over 8 samples
quiescent_mismatch  <= 60 mW            51.97 to 56.43 over 8 samples
pae                 >= 12 % (stretch)   8.62
op1db_stretch       >= 7 dBm (stretch)  7.481
==================  ==================  =============================  =============================  =========  =============================  =============================

.. characteristics end

The project's own rows, from signoff/clevra.toml, follow in the same form.
vce1_peak and vce2_peak hold each driver's collector, read against its own
emitter, within 1.6 V at the 1-dB input. mirror_peaking is the largest
impedance at an IREF pin from 10 MHz to 200 GHz over its value at 10 MHz,
which stays near 1 while the mirror loop that each series switch closes is
well damped. iref_headroom is the least distance of an IREF pin below the
VCC pin.

.. project rows begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

==================  =========  =======  ========  =========  =============================  =============================
Row                 Limit      typical  slow_hot  slow_cold  fast_hot                       fast_cold
==================  =========  =======  ========  =========  =============================  =============================
vce1_peak           <= 1.6 V   1.181    1.048     1.043      1.336                          1.302
vce2_peak           <= 1.6 V   1.35     1.155     1.182      1.535                          1.524
vce1_peak_mismatch  <= 1.6 V                                 1.322 to 1.356 over 8 samples  1.291 to 1.315 over 8 samples
vce2_peak_mismatch  <= 1.6 V                                 1.532 to 1.541 over 8 samples  1.517 to 1.528 over 8 samples
mirror_peaking      <= 1.2     1.012    1.007     1          1.012                          1.084
iref_headroom       >= 0.15 V  0.3253   0.2354    0.1592     0.5042                         0.4204
==================  =========  =======  ========  =========  =============================  =============================

.. project rows end

6. Typical curves
-----------------

The curves below come from the run folders of the same sign-off run
(`make datasheet`), on the extracted core unless the caption says model.

.. image:: clevra_sparam.png

.. image:: clevra_mu.png

.. image:: clevra_compression.png

.. image:: clevra_wakeup.png

Touchstone files of the S-parameters at each corner, from 0.1 to 60 GHz,
are written by `make touchstone` into build/touchstone/clevra_CORNER.s2p
from the same run (scikit-rf, 50 ohm, real and imaginary parts).

7. Behavioural model
--------------------

model/clevra_pa.va is a continuous-time Verilog-A model of clevra_pa with the
same pins, compiled by OpenVAF (`make model`, build/model/clevra_pa.osdi).
Its input and output are 50 ohm, its gain follows a memoryless Rapp curve of
the instantaneous input, and a first-order envelope that follows PD scales
its output and its supply current. The model has no AM-PM, no memory other
than the envelope, and no bias network: the IREF pins are 1 Mohm to GND.

.. code-block:: text

   v_out = E G v_in / (1 + |G v_in / Vsat|^(2p))^(1/(2p))   output, as a Thevenin source 2 v_out behind 50 ohm
   tau dE/dt = E0 - E                                       wake-up envelope
   E0 = (1 - tanh((V(PD) - V(VCC)/2) / 20 mV)) / 2          1 when PD is low
   I(VCC) = Iq E                                            supply current
   I(PD) = Cpd dV(PD)/dt                                    PD pin

The model bench fits the parameters at each corner to two transistor runs
on the extracted core. The first is a drive staircase at 27 GHz that starts
enabled, a -30 dBm step of 1 ns and 15 steps of 0.75 ns from -24 to
-3.5 dBm of available power in 1 ps time steps (benches/model.sp). The
second is the wakeup bench's stimulus, an enable from the powered-down
operating point under a -30 dBm tone (benches/model_wake.sp). G, Vsat and p are fitted to the
fundamental of the even steps, tau is the time constant whose first-order
response enters the 1 dB band when the transistors do, timed from the PD
pin's edge, and Cpd and Iq are the pin's charge and the VCC pin's current. The model then runs the same deck, and
the gain error is the worst difference of gain on the odd steps up to the
transistors' 1-dB input, which the fit did not see. The specification
holds it to 0.5 dB.

.. model begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
Corner     G (dB)  Psat (dBm)  p      tau (ns)  Cpd (pF)  Iq (mA)  gain error (dB)  wake, transistors (ns)  wake, model (ns)
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
typical    18.31   10.49       1.373  2.305     0.45      39.7     0.056            5.30                    5.33
slow_hot   15.01   9.08        1.164  2.599     0.45      37.7     0.010            6.04                    6.07
slow_cold  18.07   8.74        1.518  2.985     0.48      36.6     0.079            6.89                    6.93
fast_hot   17.73   12.99       1.123  1.706     0.42      42.1     0.017            3.93                    3.93
fast_cold  20.97   11.61       1.496  1.994     0.45      41.7     0.114            4.56                    4.56
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================

.. model end

The records below come from the model with these parameters (`make
model-records`, build/records/): gain against input power from 20 dB below
to 3 dB beyond the 1-dB input in 0.5 dB steps, with the transistors' steps
of the model bench as points, and the model's wake-up envelope. The model's
AM-PM is zero by construction.

.. image:: clevra_model.png

8. Layout
---------

The core clevra_core is 516.5 by 274 um (0.142 mm2). The RF path runs left
to right along the top edge, where the coils and lines attach on TopMetal2,
and the decoupling, the driver supply filter and the drop resistor of VO fill
the bottom. VCC, GND,
IREF1 to IREF3 and PD enter on the bottom edge. layout/clevra_core.py draws
it with gdstk (`make layout`, build/layout/clevra_core.gds), and
signoff/clevra_core.toml holds its DRC, LVS and extraction. The script also
prints every drawn DC path with its current, its width or cut count and its
ratio to the kit's current density at 11 years and 105 C, and fails above
a ratio of 1. Each stage's current there is the larger of its choke's
current at the rated input of section 3 and at the fast corners' 1-dB
input, typed into the script from the compress runs named beside it.

.. image:: clevra_core_layout.png

9. External coils and lines
---------------------------

The macro expects the coils and lines below around its core. They are part
of clevra_pa as lumped models, each with a Q of 15 at 27 GHz, the coils with
their winding resistance explicit so that the DC drop is real. Each coil is
a square TopMetal2 spiral with 2 um between turns, sized in tables/coils.md
(tables/coils.py) to carry its worst direct current, the stage's quiescent
current times its rise under drive at the fast corners' 1-dB input (1.7 for
a driver, 1.6 for the output stage), within 16 mA/um. The winding
resistance is given at 27 C and moves by 3800 ppm/K in the model.

===========  ================  ====================  ================  =========  =========  =====================
Element      From, to          Value                 Winding           DC R       Worst DC   DC current
===========  ================  ====================  ================  =========  =========  =====================
TLin         RFIN, INL         56 ohm, 100 degrees                                           none
Lc1          C1, VD            230 pH                2 turns, 5 um     0.651 ohm  7.6 mA     stage 1 collector
Ls1          C1, M1            40 pH                 1 turn, 5 um      0.194 ohm  0.1 mA     Xrf2 feedback
Lc2          C2, VD            110 pH                1.5 turns, 5 um   0.392 ohm  15.3 mA    stage 2 collector
Ls2          C2, M2            10 pH                 1 turn, 5 um      0.077 ohm  1.0 mA     Xrf3 feedback
Lc3          C3, VO            700 pH                2 turns, 5 um     1.463 ohm  43.2 mA    stage 3 collector
TLout        C3, OUTL          21.5 ohm, 82 degrees                                          none
===========  ================  ====================  ================  =========  =========  =====================

The DC drop that holds the collector peak at 1.32 V is not in Lc3 but in
the core's rppd resistor between VCC and VO, whose value moves by about 1 %
over temperature where a metal winding would move by a fifth. The table
below gives the DC current of each choke at each corner, at rest from the
sparam bench's operating point and at the 1-dB input from the compress
bench (the winding's current averaged over the step, interpolated to the
1-dB input as OP1dB is).

.. coil currents begin
.. Written by clevra/characteristics.py from the CI run of commit 84db7dd on a clean clone; make datasheet rewrites it.

=========  =============  =============  =============  =============  =============  =============
Corner     Lc1 rest (mA)  Lc1 1 dB (mA)  Lc2 rest (mA)  Lc2 1 dB (mA)  Lc3 rest (mA)  Lc3 1 dB (mA)
=========  =============  =============  =============  =============  =============  =============
typical    4.44           4.86           8.93           10.82          26.19          32.09
slow_hot   4.26           4.69           8.51           9.77           24.83          27.87
slow_cold  4.10           4.42           8.21           9.49           24.18          28.38
fast_hot   4.71           5.34           9.50           12.53          27.73          36.00
fast_cold  4.66           4.99           9.37           11.75          27.53          35.41
=========  =============  =============  =============  =============  =============  =============

.. coil currents end

10. Test fixture
----------------

Every bench drives the macro as a tile would (benches/fixture.sp). RFIN sees
a 50 ohm source and RFOUT a 50 ohm load. VCC comes through 0.5 nH and
0.2 ohm. Each IREF pin is fed by a 1:1 kit PMOS mirror on VCC whose master
current follows VCC up to its nominal value, and PD is driven by the kit's
sg13g2_buf_8 on VCC from a command with 100 ps edges. The supply current is
the current into VCC and the three IREF pins. The supply bench reads the
quiescent power and the power-down current as operating points. The wakeup
and burst benches and the model's wake-up run start from the powered-down
operating point, which stands for a power-down long enough for every bias
and bypass node to settle, as when a link idles between bursts. The other
benches start from the enabled operating point, except startup, which
ramps the supply from zero.

11. Ruggedness
--------------

A contactless coupler's impedance moves with the tile spacing, so the output
must stand a mismatched load in normal use. The collectors have the least
headroom at the fast corners, at 1.32 V, so the input is rated there into
each VSWR, as the largest available input at which every collector (C1, C2
and C3, each against its own emitter port) stays within 1.6 V at every
phase at both fast corners.

RFOUT is loaded by a lossless 50 ohm line that ends in the VSWR times
50 ohm (100 ohm at 2:1). The line is 180 degrees less half the wanted phase
long, so RFOUT sees a reflection of (VSWR - 1)/(VSWR + 1), referred to
50 ohm, at eight phases from 0 to 315 degrees, and the harmonics see the same
line. At 1:1 the line is matched, and RFOUT sees the 50 ohm load of the
compress bench. The kit header and the extracted core of each corner come
from a compress run at that corner (benches/ruggedness.sp).

The amplifier is driven at 27 GHz through the 50 ohm source by a staircase on
the grid of the compress bench, in 0.5 dB steps at -13.5 + 0.5 k dBm, each
0.75 ns long with a 50 ps edge, after a 1 ns ramp from zero. Each figure is
read over the second half of its step. A run has six steps, three at or
below an estimate of the crossing and three above it. At 1.2:1 the estimate
is the corner's 50 ohm crossing from compress, and each larger VSWR is
estimated from the two crossings below it, linear in the reflection. When a
collector is above 1.6 V already at the lowest step, or no collector reaches
1.6 V at the highest, a further run takes the next six steps below or above,
up to three further runs, and a crossing that is still not bracketed fails
the run. The input at which the first collector reaches 1.6 V is
interpolated between the two steps around it, linear in dB, as compress
interpolates it. Every step must be driven within 0.02 dB of its grid input,
and RFOUT must see a reflection within 0.01 and 1 degree of the nominal one.

The table below gives, at each phase of a 2:1 VSWR load, the load that RFOUT
sees at 27 GHz and the input at which the first collector reaches 1.6 V at
each fast corner, with the stage of that collector.

.. ruggedness begin
.. Written by clevra/ruggedness.py from the make ruggedness run of commit 658ad62-dirty on the extracted core; make ruggedness rewrites it.

===========  ============  ====================  ==============  =====================  ===============
Phase (deg)  Load (ohm)    fast_hot input (dBm)  fast_hot stage  fast_cold input (dBm)  fast_cold stage
===========  ============  ====================  ==============  =====================  ===============
0            100.0 + j0.0  -7.32                 2               -10.34                 2
45           69.5 + j36.8  -6.95                 2               -9.98                  2
90           40.0 + j30.0  -6.08                 2               -9.09                  2
135          28.1 + j14.9  -5.35                 2               -8.42                  2
180          25.0 + j0.0   -8.66                 3               -12.76                 3
225          28.1 - j14.9  -10.04                3               -13.85                 3
270          40.0 - j30.0  -9.03                 3               -12.90                 3
315          69.5 - j36.8  -7.32                 2               -10.91                 3
===========  ============  ====================  ==============  =====================  ===============

The least input at 2:1 is -13.85 dBm, where collector C3 reaches 1.6 V at
fast_cold and 225 degrees.

.. ruggedness end

The rating at each VSWR is the least of these inputs over both fast corners
and all eight phases. The 50 ohm row comes from one run a corner and must
lie within 0.1 dB of the input rating of the compress runs of the same
corners, or the run fails and rewrites neither table. The design targets are
2:1 VSWR at every phase at the fast corners' 1-dB drive, which is met when
the 2:1 input is at least each fast corner's 1-dB input, and a 50 ohm input
rating at least 2 dB above each fast corner's 1-dB input. The table below
gives each VSWR with the magnitude of its reflection (Gamma), its input
rating, the corner, phase and stage that set it, and its distance past each
fast corner's 1-dB input.

.. ruggedness rating begin
.. Written by clevra/ruggedness.py from the make ruggedness run of commit 658ad62-dirty on the extracted core; make ruggedness rewrites it.

=====  =====  ===========  =========  ===========  =====  =======================  ========================
VSWR   Gamma  Input (dBm)  Corner     Phase (deg)  Stage  Past fast_hot 1 dB (dB)  Past fast_cold 1 dB (dB)
=====  =====  ===========  =========  ===========  =====  =======================  ========================
1:1    0.000  -9.39        fast_cold               2      -1.34                    +1.86
1.2:1  0.091  -10.82       fast_cold  225          3      -2.77                    +0.42
1.5:1  0.200  -12.30       fast_cold  225          3      -4.26                    -1.06
2:1    0.333  -13.85       fast_cold  225          3      -5.80                    -2.60
=====  =====  ===========  =========  ===========  =====  =======================  ========================

The 1-dB inputs into 50 ohm are -8.05 dBm at fast_hot and -11.24 dBm at
fast_cold. The 50 ohm row, -9.39 dBm, lies 0.00 dB from the compress runs'
input rating of -9.39 dBm. The 2:1 input lies 5.80 dB below the 1-dB input
of fast_hot and 2.60 dB below the 1-dB input of fast_cold, so the design
target of 2:1 VSWR at every phase at the fast corners' 1-dB drive is missed.
The 50 ohm input lies 1.34 dB below the 1-dB input of fast_hot and 1.86 dB
above the 1-dB input of fast_cold, so the design target of 2 dB above each
fast corner's 1-dB input is missed.

.. ruggedness rating end
