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
run, the CI run of commit 0f26fdb on a clean clone, in which every row
simulated the extracted core between the lumped coils and lines, with each
coil's least route between its pins, the drawn wiring's series R and L at
the core's ports and E1's return coupled to Lc1's winding (section 9). Each
plot's caption names that run. The tables of sections 2, 5, 7 and 9, the
50 ohm input table of section 3.1, and the tables of sections 3.2, 3.3 and
4.1 are written from its run folders by `make datasheet`
(clevra/characteristics.py), and the plots by clevra/plots.py and
clevra/records.py. The rating tables of section 3.1 and the table of
section 11 come from a run of their own, named there, and are written by
`make ruggedness` (clevra/ruggedness.py). The table of gain against supply
in section 6, the large-signal tables of section 6.1 and the return
sensitivity of section 9 also come from runs of their own, named there,
made before E1's return was coupled to Lc1.

1. Block diagram
----------------

The signal runs from RFIN to RFOUT through the three stages. Coils (L) and
lines (TL) are lumped models outside the drawn core, and everything else is
inside clevra_core.

.. code-block:: text

                                      VD1                      VD2                      VO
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
that feeds every ballast, so the switch carries only base current. Each
switch's resistance lies near its pin's own low-frequency impedance, so the
pin stays flat for the sources of section 4.1. An NMOS shunt empties the
bias node in power-down. The bias nodes are bypassed by 22, 10 and 30 pF,
so that stage 1 wakes last, after the stages that it drives.
VD1 and VD2 are the drivers' supplies, 19.2 and 9.5 ohm of rppd below VCC
inside the core, each bypassed beside its pin by 5 pF undamped and 5 pF
damped. VO is the output choke's
supply, 6 ohm of rppd below VCC inside the core and bypassed there by 4 pF.

2. Pins
-------

The macro clevra_pa has the pins below, in this order.

=====================  ==============  ===========================================================================================
Pin                    Kind            Description
=====================  ==============  ===========================================================================================
RFIN                   RF input        50 ohm, DC-blocked inside, 2 kohm to GND
RFOUT                  RF output       50 ohm, DC-blocked inside, 2 kohm to GND
VCC                    supply          1.08 to 1.32 V
GND                    ground          emitters, substrate, RF ground
IREF1, IREF2, IREF3    current input   1.5, 1.5 and 3.0 mA into the pin at 27 C when enabled, proportional to absolute temperature
PD                     CMOS input      high (VCC) powers down, low enables
=====================  ==============  ===========================================================================================

PD is the gates of the three series and three shunt power-down switches.
The table below gives the pin's large-signal capacitance, as the charge that
the kit buffer sg13g2_buf_8 of the test fixture takes from the pin on the
enable edge over the swing, and the edge that this buffer gives the pin. It
comes from the transistor run of the model bench at each corner, on the
netlist with each switch's fingers merged into one device, which gives the
pin less charge than the drawn fingers.

.. pd pin begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  ================  =======================  =====================
Corner     capacitance (pF)  delay from command (ns)  fall, 90 to 10 % (ns)
=========  ================  =======================  =====================
typical    1.17              0.31                     0.41
slow_hot   1.19              0.47                     0.68
slow_cold  1.11              0.45                     0.63
fast_hot   1.11              0.24                     0.32
fast_cold  1.17              0.22                     0.27
=========  ================  =======================  =====================

.. pd pin end

2.1 Core pins
~~~~~~~~~~~~~

The core clevra_core has the twenty ports of the table below, in the order of
its netlist. Each is a TopMetal2 pin shape (134/2) with its label (134/25)
inside, on the pad where the port's metal reaches the core's edge, and the
cell carries its prBoundary (189/4). E1 to E3 have a pin on every emitter
arm or end strap that reaches the top edge, and the tile must join all of
them, because the wiring estimates of clevra_pa take the return up all arms
in parallel. Coordinates are in um from the core's lower left corner. The
LEF abstract (`make lef`, build/lef/clevra_core.lef) is written from the
same GDS by Magic with the kit's technology. It has CLASS BLOCK, the
boundary's size, every pin with its direction and use, and one obstruction
a metal over the rest of the core.

.. core pins begin
.. Written by clevra/pins.py from the GDS that make layout draws of commit 0f26fdb; make datasheet rewrites it.

The prBoundary is 581.00 by 436.50 um, with its lower left corner at (0.00, 0.00).

=====  =========  =============  =============  ==========  ===========
Pin    Layer      Centre x (um)  Centre y (um)  Width (um)  Height (um)
=====  =========  =============  =============  ==========  ===========
RFIN   TopMetal2  4.50           374.50         9.00        12.00
INL    TopMetal2  78.80          433.50         5.00        6.00
C1     TopMetal2  132.10         433.50         8.00        6.00
M1     TopMetal2  142.10         433.50         8.00        6.00
C2     TopMetal2  280.70         433.50         12.00       6.00
M2     TopMetal2  291.70         433.50         6.00        6.00
C3     TopMetal2  391.50         433.50         11.00       6.00
OUTL   TopMetal2  549.50         429.50         25.00       14.00
RFOUT  TopMetal2  577.00         405.50         8.00        10.00
VCC    TopMetal2  215.40         4.00           25.00       8.00
VD1    TopMetal2  122.10         433.50         8.00        6.00
VD2    TopMetal2  268.70         433.50         8.00        6.00
VO     TopMetal2  492.00         433.50         27.00       6.00
GND    TopMetal2  57.00          2.50           8.00        5.00
E1     TopMetal2  88.65          433.50         8.70        6.00
E2     TopMetal2  172.90         433.50         10.00       6.00
E2     TopMetal2  211.65         433.50         10.00       6.00
E2     TopMetal2  250.40         433.50         10.00       6.00
E3     TopMetal2  316.50         433.50         14.00       6.00
E3     TopMetal2  374.00         433.50         14.00       6.00
IREF1  TopMetal2  34.00          2.50           10.00       5.00
IREF2  TopMetal2  46.00          2.50           10.00       5.00
IREF3  TopMetal2  22.00          2.50           10.00       5.00
PD     TopMetal2  10.00          2.50           10.00       5.00
=====  =========  =============  =============  ==========  ===========

.. core pins end

2.2 Views
~~~~~~~~~

Every view of the core that a tile's flow reads takes its pins from one pin
table, layout/clevra_core.pins, which gives each port its direction, its
use, the pg_type of a supply or ground pin and any measured capacitance.
The LEF, Liberty and Verilog views therefore cannot disagree on a pin. The
views are built, not committed, and are listed below.

============  ===========================  ========================================================================================================
View          File                         Contents
============  ===========================  ========================================================================================================
LEF abstract  build/lef/clevra_core.lef    CLASS BLOCK, the prBoundary's size, every pin shape with its direction and use, one obstruction a metal
Liberty       build/views/clevra_core.lib  every pin with its direction, the supply and ground pins as pg_pins, PD's capacitance, no timing arc
Verilog       build/views/clevra_core.v    a black box module with every port in the netlist's order and no body
============  ===========================  ========================================================================================================

The Liberty view is written at the typical corner's 1.2 V and 27 C and has
no timing arc, because the core has no clocked logic and its RF and bias
pins are not timed. VCC and GND are the primary supply and ground pg_pins.
VD1, VD2 and VO are internal_power pg_pins, because the core makes them from
VCC for the chokes, and E1 to E3 are primary_ground pg_pins, because the
tile joins each to its ground. PD takes 1.43 pF, its typical figure on
Magic's netlist with every finger (model bench, CI run of commit e0789cb,
extracted core), and no other pin carries a capacitance.

`make views` checks the three views together, and `make check` runs it.
Yosys links a netlist of one clevra_core instance against the black box.
OpenROAD then reads the kit's technology LEF, the core's LEF and its
Liberty view, links the same netlist, initialises a floorplan with a 20 um
margin around the core and places the core fixed. Any warning or error from
either tool fails the check, and so does a pin that OpenROAD reads with
another direction, use or capacitance than its row gives. Magic writes the
obsolete NOWIREEXTENSIONATPIN statement into every LEF header, and
layout/lef.tcl drops that line, so that OpenROAD reads the LEF without a
warning.

3. Absolute maximum ratings
---------------------------

Every npn13G2 breaks down near 1.6 V, so the collector-emitter voltage of
each stage must never exceed 1.6 V peak. The output load line, the drop
resistor at VO, the VD1 and VD2 resistors ahead of the driver chokes and the bias hold
every collector below that at the 1-dB point at every corner (section 5,
rows vce_peak, vce1_peak and vce2_peak). Drive beyond the 1-dB point, and a
mismatched load, are covered by the input ratings of section 3.1, and the
IREF pins by section 3.2. The ratings are given in the table below.

======================================================  =================================
Rating                                                  Limit
======================================================  =================================
Collector-emitter voltage of every stage, peak          1.6 V
Available input power at RFIN, by load VSWR at RFOUT    the Rating column of section 3.1
IREF1 to IREF3 in power-down                            VCC + 0.02 V
IREF1 to IREF3 while VCC is below its range             not above VCC
======================================================  =================================

No other rating was characterised. The supply and temperature ranges of
section 4 are the ranges that were simulated, not ratings.

3.1 Input power and load
~~~~~~~~~~~~~~~~~~~~~~~~

The macro is driven by the tile's own transmitter, whose level moves with
its corner and temperature, and its coupler's impedance moves with the tile
spacing, so the input is rated over all corners and into a mismatched load
together. For each VSWR at RFOUT, the rating is the largest available input
at which every collector (C1, C2 and C3, each against its own emitter port)
stays within 1.6 V at every phase of the load, at both fast corners, where
the collectors have the least headroom at 1.32 V, on the nominal part and on
8 fixed mismatch seeds. The crossing is the least input at which the first
collector reaches 1.6 V, over the nominal runs and over the seeds of the
corner and phases that set it (`make ruggedness`, section 11). Every
rating is then the largest 0.1 dB step, at or below the crossing less an
allowance, at which every collector also stays within 1.6 V less the
allowance across the enable bench's four mode changes into that load. The
allowance covers what a 1 ps staircase does not read: the step error of
trap at 1 ps against 0.25 ps on the collector peaks, the staircase's lag
behind a drive held 81 ns at the crossing (doc/notes/transient-step.md),
and a tile regulator that restores the VCC pin under a long held drive
(0.2 ohm times the rise of the supply current), each turned into dB by the
slope of the crossing collector's peak. The make ruggedness run of the
tables below carried a step error of 2.16 mV and a lag of 8.38 mV (`make
allowance` of commit 43a10bb and its held deck at fast_cold), and the
50 ohm input table further below carries 3.24 and 9.53 mV (`make
allowance` of commit c4f3508, with E1's return coupled to Lc1). The
design targets are a 50 ohm rating at least 2 dB above each fast corner's
1-dB input, 2:1 VSWR at every phase at the fast corners' 1-dB drive, and a
drive window of at least 1 dB (section 3.3).
The table below gives each VSWR with the magnitude of its reflection
(Gamma), its rating and crossing, the corner, phase, stage and seed that
set it, the allowance, and the crossing's distance past each fast corner's
1-dB input.

.. ruggedness rating begin
.. Written by clevra/ruggedness.py from the make ruggedness run of commit f5d4143 on the extracted core; make ruggedness rewrites it.

=====  =====  ======================  ==============  =========  ===========  =====  ====  =============  ==============  ==============  =======================  ========================
VSWR   Gamma  Staircase rating (dBm)  Crossing (dBm)  Corner     Phase (deg)  Stage  Seed  Slope (mV/dB)  Regulator (mV)  Allowance (dB)  Past fast_hot 1 dB (dB)  Past fast_cold 1 dB (dB)
=====  =====  ======================  ==============  =========  ===========  =====  ====  =============  ==============  ==============  =======================  ========================
1:1    0.000  -8.9                    -8.46           fast_cold               3      1     38.7           3.8             0.371           -0.63                    +2.20
1.2:1  0.091  -10.2                   -9.82           fast_cold  225          3      1     40.9           2.7             0.323           -1.99                    +0.84
1.5:1  0.200  -11.7                   -11.37          fast_cold  225          3      1     42.2           1.7             0.291           -3.55                    -0.71
2:1    0.333  -13.4                   -13.07          fast_cold  225          3      1     44.9           1.0             0.256           -5.25                    -2.41
=====  =====  ======================  ==============  =========  ===========  =====  ====  =============  ==============  ==============  =======================  ========================

Each crossing is the least over the nominal loads of both fast corners and
over the 8 mismatch seeds at the worst corner, at the phase of its nominal
crossing. The 50 ohm row also takes the compress runs of both fast corners
and their seeds. Each staircase rating is the crossing less an allowance,
rounded down to 0.1 dB. The allowance is 2.2 mV of trap step error, 8.4 mV
of thermal lag and the regulator's 0.2 ohm times the supply current's rise
from small signal to the crossing, over the slope of the setting collector's
peak at the crossing.

The 1-dB inputs into 50 ohm are -7.82 dBm at fast_hot and -10.66 dBm at
fast_cold. The nominal 50 ohm staircases cross at -7.85 dBm, 0.06 dB from
the compress runs' nominal crossing of -7.90 dBm. The 2:1 input lies 5.25 dB
below the 1-dB input of fast_hot and 2.41 dB below the 1-dB input of
fast_cold, so the design target of 2:1 VSWR at every phase at the fast
corners' 1-dB drive is missed. The 50 ohm input lies 0.63 dB below the 1-dB
input of fast_hot and 2.20 dB above the 1-dB input of fast_cold, so the
design target of 2 dB above each fast corner's 1-dB input is missed.

The table below gives each mismatched VSWR's rating across the mode changes.

=====  ==============  ======================  ============  =============  =========  ====  ===========  =========  ========  =========  ===========  ================
VSWR   Crossing (dBm)  Staircase rating (dBm)  Rating (dBm)  Set by         Corner     Seed  Phase (deg)  Collector  Peak (V)  Limit (V)  Margin (mV)  0.1 dB above (V)
=====  ==============  ======================  ============  =============  =========  ====  ===========  =========  ========  =========  ===========  ================
1.2:1  -9.82           -10.2                   -10.7         burst restart  fast_cold  1     225          C3         1.5826    1.5868     4.2          1.5870
1.5:1  -11.37          -11.7                   -12.0         burst restart  fast_cold  1     225          C3         1.5865    1.5877     1.2          1.5910
2:1    -13.07          -13.4                   -13.6         burst restart  fast_cold  1     225          C3         1.5844    1.5885     4.1          1.5888
=====  ==============  ======================  ============  =============  =========  ====  ===========  =========  ========  =========  ===========  ================

Each mismatched rating is the largest 0.1 dB step at which every collector
of every run of the enable bench (the enable from power-down, the burst
onset, the burst restart after the gap and the PD command) stays within 1.6
V less the row's allowance, with the bench's 50 ohm load replaced by the
ruggedness termination. The search starts at the staircase rating, where the
nominal part of both fast corners and the 8 seeds of fast_cold are run at
the worst phase, and the phases either side on the seeds within 5 mV of the
worst seed. A later drive repeats only the runs that come within 5 mV of the
limit there. The limit is 1.6 V less the row's allowance, and the margin is
the limit less the peak.

At 1.2:1 and -10.6 dBm the burst restart puts C3 at 1.5870 V on seed 1 at
fast_cold and 225 degrees. At 1.5:1 and -11.9 dBm the burst restart puts C3
at 1.5910 V on seed 1 at fast_cold and 225 degrees. At 2:1 and -13.5 dBm the
burst restart puts C3 at 1.5888 V on seed 1 at fast_cold and 225 degrees.

The 50 ohm rating is the enable bench's drive in the sign-off, which is
judged there.

.. ruggedness rating end

The 1:1 row is the rating that the staircases give into 50 ohm. The stated
50 ohm rating, -10.0 dBm, lies lower, because it must also hold across the
mode changes below. Each mismatched row is rated across the same mode
changes into its own load, as the next table gives.

The 50 ohm row is also found at every corner by the compress bench of the
sign-off run, which steps the drive from -24 to 4 dBm, in 0.5 dB steps from
-13.5 to -5 dBm and then at 1 and 4 dBm, at least 10 dB past every corner's
1-dB input, and over the 8 seeds of both fast corners. The crossing is
interpolated between two steps, linear in dB, and a corner at which no
collector reaches 1.6 V holds up to the top of the drive. At fast_hot the
crossing lies between the steps at -5 and 1 dBm, where a drive held 81 ns at
the interpolated crossing puts C3 24.9 mV above the interpolation
(doc/notes/transient-step.md), so fast_hot's crossing is read high, and
section 6.1's finer staircase puts C3 at 1.6 V at -4.06 dBm. It lies more
than 4 dB above fast_cold's and sets no rating. The 50 ohm rating must also
hold across every mode change. The enable bench drives it through the enable
from a long power-down, a burst that starts with a 0.1 ns envelope edge into
the settled amplifier, the burst's end and its restart 0.1 ns later, as a
link that keys its carrier does, and the PD command under the drive, at both
fast corners and on the 8 seeds of fast_cold, and every collector must stay
within 1.6 V less the allowance. The restart's gap is the one that lifted a
collector most in `make burst-gap` (doc/burst_gap.md), which sweeps it from
0.1 to 2 ns at both fast corners. The restart sets the rating, because when
the burst ends the supply current falls and the grid's 0.5 nH rings with the
core's decoupling, and the restart meets the supply off its settled level
(doc/attempts/input-rating.md). On the extracted core of commit f649374 seed
3 at fast_cold peaked at 1.5856 V on C3 after the restart at -9.9 dBm, above
1.6 V less the allowance, so -10.0 dBm was the largest step of 0.1 dB that
held. With E1's link carried past Lc1, the mirrors' wells on their sources
and E1's return coupled to Lc1's winding, seed 1 at fast_cold peaks at
1.5322 V on C3 after the restart at -10.0 dBm, 51.2 mV within 1.6 V less the
allowance of 16.5 mV (CI run of commit 0f26fdb, extracted core). The rating
stays at -10.0 dBm, because no enable run over the seeds was made above it
on this core. The table below gives each corner's figures, the least seed of
each fast corner, and each choke's DC current at the crossing, interpolated
in the same way. The layout's current-density report (section 8) carries the
larger of each stage's current at fast_cold's crossing and at fast_hot's
1-dB input from the compress runs of commit f649374, 6.96, 16.33 and 41.19
mA, typed into layout/estimates.py. In the CI run of commit 0f26fdb stage 2
reaches 16.74 mA at the crossing of fast_hot seed 7 and 16.99 mA at the 1-dB
input of fast_hot seed 1, both above the rating of -10.0 dBm, and the report
has not been made with these currents.

.. input rating begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  =======  ================  ==============  ==============  ==============  ====================  ====================  ====================
Corner     Seed     1-dB input (dBm)  First at 1.6 V  Crossing (dBm)  Past 1 dB (dB)  Lc1 at crossing (mA)  Lc2 at crossing (mA)  Lc3 at crossing (mA)
=========  =======  ================  ==============  ==============  ==============  ====================  ====================  ====================
typical    nominal  -9.19             C2              -0.99           8.20            5.04                  12.98                 34.32
slow_hot   nominal  -8.83             none            above 4.00                      5.61                  13.00                 33.96
slow_cold  nominal  -10.89            none            above 4.00                      4.26                  11.09                 29.98
fast_hot   nominal  -7.08             C2              -4.85           2.23            6.07                  15.20                 38.82
fast_cold  nominal  -9.90             C3              -7.17           2.73            4.61                  13.46                 35.05
fast_hot   7        -7.44             C2              -5.31           2.13            6.34                  16.74                 40.11
fast_cold  1        -10.11            C3              -7.72           2.39            4.25                  14.54                 36.47
largest                                                                               6.34                  16.74                 40.11
=========  =======  ================  ==============  ==============  ==============  ====================  ====================  ====================

Each seeded row is the fast corner's least crossing over its 8 mismatch
seeds, with the seed that sets it. The crossing is the least over every row,
-7.72 dBm of available power, set by collector C3 at fast_cold seed 1. It
lies 0.64 dB below the 1-dB input of fast_hot and 2.18 dB above the 1-dB
input of fast_cold, so the design target of 2 dB above each fast corner's
1-dB input is not met.

The crossing less an allowance of 0.426 dB, rounded down to 0.1 dB, is -8.2
dBm. The allowance is 16.5 mV over the slope of collector C3's peak at the
crossing, 38.8 mV/dB (fast_cold seed 1). Its parts are the error of trap at
1 ps against 0.25 ps on the collector peaks (3.2 mV), the thermal lag of a
staircase step against a held drive (9.5 mV) and the tile's regulator (3.8
mV). The regulator restores the VCC pin under a long held drive, so it
raises every collector by the grid's 0.2 ohm times the supply current's rise
from small signal to the crossing, 18.85 mA.

The datasheet states the rating as -10.0 dBm, the drive of the enable bench,
which reads every collector across the enable from a long power-down, the
burst onset with a 0.1 ns edge, the burst's end and restart after the gap
that lifted the restart most in make burst-gap, and the PD command under the
drive, at both fast corners and on 8 seeds of fast_cold. The worst is C3
after the burst restart at fast_cold seed 1, 1.5322 V, which with the
allowance lies 51.23 mV under 1.6 V.

.. input rating end

The ratings at 3 sigma are recorded in doc/three_sigma.md, which `make
sigma` writes. It runs the enable bench over 32 seeds of fast_cold at the
50 ohm rating and into each VSWR at the phase and rating that set its row
above, gives the mean, standard deviation and mean plus three standard
deviations of the highest collector across the mode changes against the
row's limit, and gives the 0.1 dB step below the rating at which each row
holds at 3 sigma. Over the 32 seeds of fast_cold at -10.0 dBm the highest
collector has a mean of 1.5165 V and a standard deviation of 11.6 mV, so the
50 ohm rating holds at 3 sigma at 1.5513 V, 32.0 mV within 1.6 V less the
allowance (make sigma of commit 656653d, extracted core). The VSWR rows are
not in the record yet (signoff/pending, vswr_sigma), because the refined
make ruggedness that gives their phases has not run on this core.

3.2 Reference current pins in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In power-down each IREF pin's only paths are its PMOS series switch, off
with its gate at VCC, into the bias node that the NMOS shunt holds at
ground, and the switch's NWell, which is tied to the switch's source on the
pin side, to the substrate. A pin held at VCC takes the switch's
off-leakage. A pin held above VCC turns the switch on
in weak inversion, so its current rises about tenfold every 100 mV. The
overvoltage bench holds every pin above the VCC pin in power-down at
fast_hot, 85 C at the fast corner, where the switches leak most (row
iref_overvoltage). The rating is the voltage above VCC at which the first
pin takes 1 uA.

.. overvoltage begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=====  ===========  =====================
Pin    At VCC (nA)  Above VCC at 1 uA (V)
=====  ===========  =====================
IREF1  422          0.038
IREF2  422          0.038
IREF3  544          0.026
=====  ===========  =====================

The least is 0.026 V, on IREF3, so the rating is VCC + 0.02 V, which the row
iref_overvoltage holds (overvoltage bench at fast_hot).

.. overvoltage end

A reference source must therefore never drive an IREF pin above VCC, in
power-down or while VCC is absent or ramping. A source on VCC, as the test
fixture's mirrors are, cannot. A reference rail that comes up before VCC
would drive its current into the bias nodes through switches that are on
while PD is low. VCC must be up first, or the references must follow it.

3.3 Drive window
~~~~~~~~~~~~~~~~

The tile drives every part at one level, which moves with its own corner,
so the rating is useful only if a drive below it gives every part its
output. The drive window is the 50 ohm rating less the least available
input at which a part delivers 4 dBm into 50 ohm at 27 GHz, read by the
compress bench from its own staircase, interpolated in dB between the
steps around each input. The project's rows pout_rating and drive_window
hold 4 dBm at the rating and a window of 1 dB at every corner and over the
8 seeds of slow_hot, the corner of least gain. The table below gives each
corner and seed.

.. drive window begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

===============  ==========================  ===========================  ===========
Run              Output at the rating (dBm)  Least input for 4 dBm (dBm)  Window (dB)
===============  ==========================  ===========================  ===========
typical          6.71                        -13.14                       3.14
slow_hot         5.25                        -11.47                       1.47
slow_cold        5.99                        -12.49                       2.49
fast_hot         6.86                        -13.14                       3.14
fast_cold        7.53                        -14.07                       4.07
slow_hot seed 1  5.74                        -12.04                       2.04
slow_hot seed 2  5.15                        -11.37                       1.37
slow_hot seed 3  5.49                        -11.77                       1.76
slow_hot seed 4  5.33                        -11.57                       1.57
slow_hot seed 5  5.34                        -11.59                       1.59
slow_hot seed 6  5.36                        -11.61                       1.61
slow_hot seed 7  5.68                        -11.98                       1.98
slow_hot seed 8  5.28                        -11.51                       1.51
===============  ==========================  ===========================  ===========

At the rating of -10.0 dBm the least output is 5.15 dBm (slow_hot seed 2).
The least window is 1.37 dB (slow_hot seed 2), so every corner and seed
delivers 4 dBm from -11.37 dBm of available input up to the rating, and the
design target of a window of at least 1 dB is met.

.. drive window end

4. Operating conditions
-----------------------

The macro is specified over the conditions below. The five corners of
section 5 are the process corners at the ends of these ranges.

=========================  ==========================  ==========================================
Condition                  Range                       Note
=========================  ==========================  ==========================================
Supply VCC                 1.08 to 1.32 V              at the pin, regulated as section 4.2 states
Temperature                -20 to 85 C
IREF1, IREF2, IREF3        1.5, 1.5, 3.0 mA at 27 C    section 4.1
PD                         0 or VCC                    CMOS levels
Source and load            50 ohm                      mismatch as section 3.1 rates it
=========================  ==========================  ==========================================

The corners are typical (tt, 1.2 V, 27 C), slow_hot and slow_cold (ss,
1.08 V, 85 and -20 C, with the resistor, capacitor and HBT corners at wcs),
and fast_hot and fast_cold (ff, 1.32 V, 85 and -20 C, at bcs).

4.1 Reference current inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each stage's mirror copies the current into its IREF pin. The current is
rated at 27 C and rises in proportion to absolute temperature, as a tile's
bandgap reference delivers it, so that each stage's transconductance, and
with it the gain, holds over temperature (1.5 mA at 27 C is 1.265 mA at
-20 C and 1.790 mA at 85 C). The tile's source must deliver that current
within 1 % with the pin down to the compliance below VCC given here, and the rows of section 5 hold for a
source whose capacitance and output resistance on the pin lie in the ranges
given, the two sources of the mirror bench. The table below gives each requirement with the run that
shows it.

.. reference interface begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

===========================  ======================================================================================================================  =====================================================================
Requirement                  Value                                                                                                                   Run
===========================  ======================================================================================================================  =====================================================================
Current into the pin         1.5, 1.5 and 3.0 mA at 27 C within 1 %, in proportion to absolute temperature, at the pin's own voltage, while enabled  every bench prints it and fails beyond 1 % (benches/fixture_trim.sp)
Compliance below VCC         0.15 V; the pin sits 0.173 V below VCC at least, at slow_cold                                                           sparam, row iref_headroom
Source capacitance at 1 GHz  0.67 to 1.35 pF on IREF1, 0.67 to 1.35 pF on IREF2, 1.34 to 2.69 pF on IREF3                                            mirror, row mirror_peaking: at most 1.154 (fixture) and 1.166 (small)
Source output resistance     1.34 to 2.09 kohm on IREF1, 1.34 to 2.09 kohm on IREF2, 0.67 to 1.05 kohm on IREF3                                      the same two sources of the mirror bench
References in power-down     may run or be gated by PD; wake-up 17.3 ns running and 23.9 ns gated, at slow_cold                                      wakeup and wakeup_gated
Pin above VCC                section 3.2                                                                                                             overvoltage, row iref_overvoltage
Power-up                     VCC first, or the references from VCC                                                                                   section 3.2
===========================  ======================================================================================================================  =====================================================================

.. reference interface end

The mirror pins at 3 sigma are recorded in doc/three_sigma.md, which `make
sigma` writes from the mirror bench over 32 seeds at fast_hot, slow_cold and
slow_hot, with each pin's mean, standard deviation and mean plus three
standard deviations of its peak ratio against 1.2.

4.2 Supply regulation
~~~~~~~~~~~~~~~~~~~~~

Every figure assumes that the tile's regulator senses the VCC pin and holds
its DC level at the supply of section 4, within 1 mV, while the macro is
enabled and quiescent, and that its loop is far slower than a burst. Every
change of current within a burst, an enable or a power-down then flows
through the tile's grid and bumps, 0.5 nH and 0.2 ohm in series, so the pin
falls by 0.2 ohm times the rise of the supply current under drive and rings
at the enable. The regulator keeps its setting through a power-down, so in
power-down the pin sits about 10 mV above the supply. The input ratings of
section 3.1 also cover a regulator that restores the pin under a long held
drive.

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
specification holds it. It is 0.042 uA at slow_hot and 1.387 uA at fast_hot.
It is the off-leakage of the PMOS series switches, which carry the IREF
pin's voltage in power-down. They are drawn as 13, 13 and 63 fingers, of
10 um at L = 0.13 um for stages 1 and 2 and of 12 um at L = 0.2 um for
stage 3, each with an rppd in series in its mirror's loop, at the finger
widths at which tables/switch_mos.md is made. That table's 3.25 nA/um at
L = 0.13 um and 0.73 nA/um at L = 0.2 um, at mos_ff and 85 C, give
1.40 uA for them.

Each IREF pin sits at least 0.173 V below the VCC pin at every corner (row
iref_headroom, least at slow_cold, where the VCC pin is lowest), within the
0.15 V of compliance of section 4.

.. characteristics begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

==================  ==================  =============================  =============================  =============================  =============================  =============================
Row                 Limit               typical                        slow_hot                       slow_cold                      fast_hot                       fast_cold
==================  ==================  =============================  =============================  =============================  =============================  =============================
s21_27g             >= 10 dB            17.57                          16.03                          17.24                          17.38                          18.54
s21_band            >= 7 dB             16.62                          15.46                          16.61                          16.19                          17.38
s11_band            <= -7 dB            -10.75                         -10.02                         -10.17                         -11.24                         -11.32
s22_band            <= -5 dB            -7.613                         -7.999                         -7.742                         -7.611                         -7.596
mu                  >= 1                1.053                          1.049                          1.049                          1.058                          1.058
op1db               >= 4 dBm            7.363                          6.175                          5.303                          9.312                          7.617
vce_peak            <= 1.6 V            1.316                          1.102                          1.155                          1.484                          1.498
startup             <= 1 mV             0.0008226                      0.00183                        0.001413                       0.002977                       0.003362
wakeup              <= 50 ns            12.44                          11.67                          17.26                          8.593                          13.22
pd_current          <= 2 uA                                            0.04168                                                       1.387
quiescent           <= 60 mW            56.17
function_typical    >= 10 dB            17.57
function            >= 10 dB            17.57                          16.05                          17.19                          17.42                          18.5
model_gain          <= 0.5 dB           0.03483                        0.04398                        0.03805                        0.02864                        0.03438
s21_27g_mismatch    >= 10 dB                                           15.96 to 16.54 over 8 samples
op1db_mismatch      >= 4 dBm                                           6.001 to 6.545 over 8 samples  5.036 to 5.881 over 8 samples
vce_peak_mismatch   <= 1.6 V                                                                                                         1.481 to 1.498 over 8 samples  1.498 to 1.512 over 8 samples
quiescent_mismatch  <= 60 mW            54.03 to 58.48 over 8 samples
pae                 >= 12 % (stretch)   8.055
op1db_stretch       >= 7 dBm (stretch)  7.363
==================  ==================  =============================  =============================  =============================  =============================  =============================

.. characteristics end

The project's own rows, from signoff/clevra.toml, follow in the same form.
vce1_peak and vce2_peak hold each driver's collector, read against its own
emitter, within 1.6 V at the 1-dB input. mirror_peaking is the largest
impedance at an IREF pin from 10 MHz to 200 GHz over its value at 10 MHz,
which stays near 1 while the mirror loop that each series switch closes is
well damped. iref_headroom is the least distance of an IREF pin below the
VCC pin.

.. project rows begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=======================  ===========================  =======  =============================  =============================  =============================  =============================
Row                      Limit                        typical  slow_hot                       slow_cold                      fast_hot                       fast_cold
=======================  ===========================  =======  =============================  =============================  =============================  =============================
wakeup_gated             <= 50 ns                                                             23.85
vce1_peak                <= 1.6 V                     1.287    1.142                          1.144                          1.443                          1.417
vce2_peak                <= 1.6 V                     1.326    1.152                          1.154                          1.524                          1.489
vce1_peak_mismatch       <= 1.6 V                                                                                            1.43 to 1.443 over 8 samples   1.408 to 1.418 over 8 samples
vce2_peak_mismatch       <= 1.6 V                                                                                            1.526 to 1.529 over 8 samples  1.492 to 1.495 over 8 samples
pout_rating              >= 4 dBm                     6.707    5.246                          5.99                           6.862                          7.532
pout_rating_mismatch     >= 4 dBm                              5.154 to 5.738 over 8 samples
drive_window             >= 1 dB                      3.139    1.471                          2.49                           3.14                           4.066
drive_window_mismatch    >= 1 dB                               1.37 to 2.043 over 8 samples
enable_peak              <= 1.6 V                                                                                            1.455                          1.509
enable_peak_mismatch     <= 1.6 V                                                                                                                           1.51 to 1.532 over 8 samples
mirror_peaking           <= 1.2                       1.105    1.141                          1.154                          1.166                          1.149
mirror_peaking_mismatch  <= 1.2                                                               1.115 to 1.173 over 8 samples  1.154 to 1.192 over 8 samples
s21_peak                 >= 25.5 GHz and <= 28.5 GHz  28.1
iref_headroom            >= 0.15 V                    0.3339   0.2296                         0.1729                         0.5055                         0.437
iref_overvoltage         >= 0.02 V                                                                                           0.02615
=======================  ===========================  =======  =============================  =============================  =============================  =============================

.. project rows end

The reverse isolation and the group delay come from the sparam runs of the
same sign-off run. The table below gives S12 at 27 GHz and its highest value
across the band, and the group delay of S21, -d(phase)/d(omega), at 27 GHz
and its least and greatest values across the band, at each corner.

.. small signal begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  ==================  =======================  ========  ====================  =========================  ============================
Corner     S12 at 27 GHz (dB)  S12 in band, worst (dB)  at (GHz)  Delay at 27 GHz (ps)  Delay in band, least (ps)  Delay in band, greatest (ps)
=========  ==================  =======================  ========  ====================  =========================  ============================
typical    -65.77              -64.31                   28.5      79.3                  76.3                       79.6
slow_hot   -63.33              -62.33                   28.5      82.2                  77.0                       83.9
slow_cold  -62.88              -61.83                   28.5      82.1                  76.9                       83.5
fast_hot   -68.84              -67.03                   28.5      75.6                  73.8                       75.6
fast_cold  -68.61              -66.79                   28.5      75.3                  73.5                       75.3
=========  ==================  =======================  ========  ====================  =========================  ============================

S12 is highest at slow_cold, -61.83 dB at 28.5 GHz. Across the band and the
corners the group delay lies between 73.5 ps (fast_cold) and 83.9 ps
(slow_hot). It is a centred difference of the phase of S21 over the sweep's
0.1 GHz step.

.. small signal end

Besides its enabled and wake-up runs, the wakeup bench times the turn-off in
a run of its own, which starts enabled and settled under the same -30 dBm
tone. The tile's command pdin asserts PD at 3 ns. The turn-off time runs from
the command's 50 % point until the output's fundamental, read cycle by cycle
as for the wake-up, falls for the last time below 20 dB under its settled
level (an amplitude ratio of 0.1). The specification sets no limit on it.
The table below gives both times at each corner.

.. wakeup begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  ============  =============
Corner     Wake-up (ns)  Turn-off (ns)
=========  ============  =============
typical    12.44         2.30
slow_hot   11.67         4.52
slow_cold  17.26         3.59
fast_hot   8.59          1.70
fast_cold  13.22         1.30
=========  ============  =============

The wake-up is longest at slow_cold, 17.26 ns, and the turn-off at slow_hot,
4.52 ns, in the wakeup bench of the clean-clone CI run of commit 0f26fdb.

.. wakeup end

6. Typical curves
-----------------

The curves below come from the run folders of the same sign-off run
(`make datasheet`), on the extracted core unless the caption says model.

.. image:: clevra_sparam.png

.. image:: clevra_mu.png

.. image:: clevra_compression.png

.. image:: clevra_wakeup.png

The gain against supply comes from a run of its own, `make supply-sweep`,
which is not part of CI. It runs the sparam bench on the extracted core at
typical process and temperature with the supply behind the tile's grid at
1.08, 1.15, 1.20, 1.26 and 1.32 V. The second point sits at 1.15 V, because
ngspice finds no operating point at 1.14 V by any stepping
(doc/notes/supply-sweep-operating-point.md). The tile's reference mirrors
and PD buffer are fed from the same supply. The table below gives the VCC
pin's voltage, S21 at 27 GHz, the worst S11 and S22 across the band, and
the sum of the three chokes' DC currents. Its run is of the present core
without E1's return coupled to Lc1, which at typical takes 0.66 dB off S21
at 27 GHz (section 5), and it was not run again with the coupling.

.. supply begin
.. Written by clevra/characteristics.py from the make supply-sweep run of commit f5d4143 on the extracted core; make datasheet rewrites it.

==========  ===========  ==================  =======================  =======================  ====================
Supply (V)  VCC pin (V)  S21 at 27 GHz (dB)  S11 in band, worst (dB)  S22 in band, worst (dB)  Lc1 + Lc2 + Lc3 (mA)
==========  ===========  ==================  =======================  =======================  ====================
1.08        1.080        18.04               -11.10                   -7.73                    40.1
1.15        1.150        18.16               -11.12                   -7.69                    40.5
1.20        1.200        18.23               -11.13                   -7.66                    40.8
1.26        1.260        18.32               -11.15                   -7.63                    41.1
1.32        1.320        18.40               -11.16                   -7.60                    41.4
==========  ===========  ==================  =======================  =======================  ====================

S21 at 27 GHz moves by +0.36 dB from 1.08 to 1.32 V. The figures come from
the make supply-sweep run of commit f5d4143 on the extracted core.

.. supply end

Touchstone files of the S-parameters at each corner, from 0.1 to 60 GHz,
are written by `make touchstone` into build/touchstone/clevra_CORNER.s2p
from the same run (scikit-rf, 50 ohm, real and imaginary parts).

6.1 Large signal
~~~~~~~~~~~~~~~~

Past the compression curve the macro is characterised by a run of its own,
`make large-signal` (clevra/large_signal.py), named in the tables below. At
each corner it drives one staircase at 27 GHz from the 50 ohm source into
the 50 ohm load, on the kit header and the extracted core of that corner's
compress run in the sign-off run (benches/large_signal.sp). The staircase
runs from 20 dB below the corner's 1-dB input of section 5 to 6 dB past it,
in 2 dB steps up to 8 dB below that input and in 0.5 dB steps above, so
that one step lies exactly on it. Each step is 0.75 ns long, as those of
the compress bench are, and every figure is read over the whole cycles of
the second half of its step.

The output power is the fundamental into the 50 ohm load, and the gain is
the transducer gain from the available input power. The DC power is the VCC
pin's voltage times the current into VCC and the three IREF pins, and the
power-added efficiency (PAE) is the output power less the input power, over
that DC power. The collector efficiency is the output power over the output
choke's DC current times the VCC pin's voltage, so it includes the drop
resistor at VO. AM-PM is the phase of the fundamental at RFOUT against that
of the source, referred to the lowest step. The harmonics are those at
RFOUT into 50 ohm, given against the fundamental. The output stops rising at
the first step that gives at most 0.01 dB more output than the step below,
and the largest output of the staircase is then its saturated power, Psat.
Where the output still rises at the top of the staircase, the table gives
the largest output reached, at the last step, which is not Psat.

Drive above the input rating of section 3.1 puts a collector above its
1.6 V limit at the corner that sets the rating, so the steps above the
rating are shown only to characterise the macro and are not a condition of
use.

.. large signal begin
.. Written by clevra/large_signal.py from the make large-signal run of commit 55bbe04 on the extracted core, on the sign-off run of its clean-clone CI; make large-signal rewrites it.

The table below gives the large-signal figures of each corner: small-signal
gain at the lowest step, output and efficiency at the 1-dB input, and the
largest output and PAE of the staircase.

=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================
Corner     Gain (dB)  1-dB input (dBm)  OP1dB (dBm)  Largest output (dBm)  At input (dBm)  Kind             Largest PAE (%)  At output (dBm)  PAE at 1 dB (%)  Collector efficiency at 1 dB (%)
=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================
typical    18.09      -9.93             7.12         10.68                 -3.93           largest reached  13.3             10.68            7.7              13.6
slow_hot   15.16      -9.09             5.04         8.66                  -3.09           largest reached  10.5             8.66             5.6              10.3
slow_cold  18.46      -11.36            6.06         9.37                  -5.36           largest reached  12.3             9.37             7.2              12.7
fast_hot   16.84      -6.88             8.95         12.05                 -0.88           largest reached  14.0             12.05            9.3              16.5
fast_cold  20.45      -11.14            8.25         12.11                 -5.14           largest reached  15.2             12.11            8.6              15.0
=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================

At the 1-dB input of section 5 the gain of the staircase lies 1.02 to 1.05
dB below its lowest step, and its output lies within 0.009 dB of OP1dB in
section 5 (at fast_cold). At every corner the output still rises by more
than 0.01 dB a step at the top of the staircase, 6 dB past the 1-dB input,
so the figure given is the largest output reached, not Psat. At every corner
the PAE is largest at the top step, so its peak lies past the staircase.

The next table gives the phase of the output at the 1-dB input and at the
input rating of -10.3 dBm against the lowest step, the harmonics at RFOUT at
the 1-dB input, and the input at which the first collector reaches 1.6 V
against its emitter. At the input rating the phase moves most at fast_cold,
by +4.06 degrees. The first collector to reach 1.6 V is C3 at fast_cold, at
-8.57 dBm, 1.73 dB above the input rating.

=========  ===================  ========================  ================  ================  ==============  ==============
Corner     AM-PM at 1 dB (deg)  AM-PM at -10.3 dBm (deg)  H2 at 1 dB (dBc)  H3 at 1 dB (dBc)  First at 1.6 V  Crossing (dBm)
=========  ===================  ========================  ================  ================  ==============  ==============
typical    +2.23                +2.06                     -25.7             -39.6             none            above -3.93
slow_hot   +0.74                +0.65                     -30.3             -41.2             none            above -3.09
slow_cold  +1.80                +2.27                     -29.4             -41.5             none            above -5.36
fast_hot   +2.20                +1.09                     -21.7             -36.6             C3              -4.06
fast_cold  +3.41                +4.06                     -23.2             -39.1             C3              -8.57
=========  ===================  ========================  ================  ================  ==============  ==============

The steps at typical are given below every 2 dB, with each collector's peak
against its emitter.

====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  ======  ========  ========
Past 1-dB input (dB)  Input (dBm)  Output (dBm)  Gain (dB)  AM-PM (deg)  Pdc (mW)  PAE (%)  Collector efficiency (%)  C1 (V)  C2 (V)  C3 (V)  H2 (dBc)  H3 (dBc)
====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  ======  ========  ========
-20                   -29.93       -11.85        18.09      +0.00        56.3      0.1      0.2                       1.121   1.127   1.019   -46.3     -81.2
-18                   -27.93       -9.85         18.08      +0.02        56.3      0.2      0.3                       1.126   1.134   1.030   -44.3     -77.3
-16                   -25.93       -7.86         18.07      +0.04        56.4      0.3      0.5                       1.132   1.142   1.043   -42.3     -73.2
-14                   -23.93       -5.88         18.05      +0.08        56.5      0.4      0.8                       1.140   1.152   1.060   -40.3     -69.2
-12                   -21.93       -3.91         18.03      +0.14        56.8      0.7      1.3                       1.150   1.165   1.080   -38.2     -65.1
-10                   -19.93       -1.95         17.98      +0.23        57.1      1.1      2.0                       1.162   1.180   1.105   -36.2     -61.0
-8                    -17.93       -0.02         17.91      +0.37        57.7      1.7      3.0                       1.177   1.198   1.135   -34.1     -56.9
-6                    -15.93       1.88          17.81      +0.63        58.5      2.6      4.6                       1.195   1.219   1.172   -31.9     -52.6
-4                    -13.93       3.72          17.65      +0.94        59.9      3.9      6.9                       1.217   1.243   1.213   -29.8     -48.3
-2                    -11.93       5.47          17.40      +1.44        62.2      5.6      9.9                       1.244   1.270   1.259   -27.6     -43.9
+0                    -9.93        7.12          17.05      +2.23        65.8      7.7      13.6                      1.275   1.298   1.310   -25.7     -39.6
+2                    -7.93        8.66          16.59      +3.20        71.3      10.1     17.6                      1.311   1.328   1.367   -24.2     -35.7
+4                    -5.93        9.93          15.87      +3.63        78.4      12.2     21.3                      1.351   1.359   1.420   -24.6     -30.5
+6                    -3.93        10.68         14.61      +2.70        84.8      13.3     23.6                      1.403   1.408   1.462   -26.5     -26.4
====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  ======  ========  ========

.. large signal end

The plots below give the gain and the PAE against the output power at every
corner, with the model's AM-AM records of section 7 as dashed lines up to
the 1-dB input, and the AM-PM against the available input power. Their
captions name the run.

.. image:: clevra_large_signal.png

.. image:: clevra_am_pm.png

7. Behavioural model
--------------------

model/clevra_pa.va is a continuous-time Verilog-A model of clevra_pa,
compiled by OpenVAF (`make model`, build/model/clevra_pa.osdi). The same
module serves clevra_pc with parameters fitted to that macro (section 7.1).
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
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
Corner     G (dB)  Psat (dBm)  p      tau (ns)  Cpd (pF)  Iq (mA)  gain error (dB)  wake, transistors (ns)  wake, model (ns)
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
typical    17.56   11.51       1.156  5.471     1.17      40.9     0.035            12.44                   12.52
slow_hot   15.99   8.86        1.402  5.064     1.19      46.8     0.044            11.70                   11.85
slow_cold  17.21   9.93        1.103  7.592     1.11      33.8     0.038            17.30                   17.22
fast_hot   17.39   13.21       1.164  3.766     1.11      50.2     0.029            8.59                    8.63
fast_cold  18.60   16.09       0.777  5.846     1.17      35.9     0.034            13.19                   13.22
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================

.. model end

The records below come from the model with these parameters (`make
model-records`, build/records/): gain against input power from 20 dB below
to 3 dB beyond the 1-dB input in 0.5 dB steps, with the transistors' steps
of the model bench as points, and the model's wake-up envelope. The model's
AM-PM is zero by construction.

.. image:: clevra_model.png

7.1 Fit to clevra_pc
~~~~~~~~~~~~~~~~~~~~

The model's reference ports are the tile's four reference pins. clevra_pc's
IREF3A and IREF3B take the third and fourth, and clevra_pa's wrapper leaves
the fourth on a node of its own. Each pin keeps its own 1 Mohm, so that the
tile's reference sources stay apart. The model bench chooses
the macro by the corner parameter combined, as every bench does, and takes
the macro's pins from its netlist, so both macros run the same decks, fit
and comparison. signoff/clevra_pc.toml holds the gain error to 0.5 dB at
every corner (row model_gain).

The table below gives the fit of each corner from `signoff sim` of the
model bench of signoff/clevra_pc.toml at commit 2d1873f, nominal, one run a
corner. The transistor runs are of the schematic of clevra_pc_core with the
floorplan's estimated wire loads, so the figures will move once the core is
drawn and the row simulates its extraction.

=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
Corner     G (dB)  Psat (dBm)  p      tau (ns)  Cpd (pF)  Iq (mA)  gain error (dB)  wake, transistors (ns)  wake, model (ns)
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================
typical    20.64   13.32       1.403  5.655     3.76      81.5     0.042            13.37                   13.63
slow_hot   18.22   11.68       1.384  5.346     3.76      93.2     0.034            13.11                   13.59
slow_cold  19.82   12.13       1.250  7.853     3.34      67.3     0.027            18.59                   18.67
fast_hot   21.00   14.50       1.501  3.871     3.71      99.9     0.038            9.26                    9.41
fast_cold  22.39   15.70       1.062  5.995     3.76      71.5     0.041            13.89                   14.00
=========  ======  ==========  =====  ========  ========  =======  ===============  ======================  ================

The 1-dB input of the transistor runs lies at -9.24 dBm at typical and from
-10.89 dBm (fast_cold) to -7.86 dBm (fast_hot), so four or five odd steps
are checked at each corner. The model records of `make model-records` are
made for clevra_pa only.

8. Layout
---------

The core clevra_core is 581.0 by 436.5 um (0.254 mm2). The RF path runs
left to right along the top edge, where the coils and lines attach on
TopMetal2, with each element's two pins side by side (section 9). Each
driver's supply filter lies beneath its VD pin in the RF band, 5 pF of
undamped cap_cmim under the pin and 5 pF beside it damped by 3.2 ohm, fed
from VCC through its own rppd drop. The bias bypasses of stages 1 and 3,
seven cap_cmim of 7.4 pF, lie in a row of their own below the band, and the
decoupling and the drop resistor of VO fill the bottom half. VCC, GND, IREF1 to IREF3 and PD enter on the bottom edge. Every port is a
TopMetal2 pad on the core's edge with a pin shape (134/2) and its label
(134/25), and a prBoundary rectangle (189/4) marks the outline. The
scripts in layout/, one block a file, draw it with gdstk (`make layout`,
build/layout/clevra_core.gds), and signoff/clevra_core.toml holds its DRC,
LVS and extraction. `make layout` also prints every drawn DC path with its
current, its width or cut count and its ratio to the kit's current density
at 11 years and 105 C, and fails above a ratio of 1. Each stage's current
there is the larger of its choke's current at the crossing of section 3.1
and at the fast corners' 1-dB input, typed into layout/estimates.py from
the compress runs of the ratings (make ruggedness of commit 77f3ba0). The
worst path, the kit cell's collector contacts of a stage 2 unit, carries
0.873 of its limit.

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
Lc1          C1, VD1           160 pH                2 turns, 5 um     0.511 ohm  7.6 mA     stage 1 collector
Ls1          C1, M1            40 pH                 1 turn, 5 um      0.194 ohm  0.1 mA     Xrf2 feedback
Lc2          C2, VD2           65 pH                 1.5 turns, 5 um   0.275 ohm  15.3 mA    stage 2 collector
Ls2          C2, M2            10 pH                 1 turn, 5 um      0.077 ohm  1.0 mA     Xrf3 feedback
Lc3          C3, VO            700 pH                2 turns, 5 um     1.463 ohm  43.2 mA    stage 3 collector
TLout        C3, OUTL          21.5 ohm, 82 degrees                                          none
===========  ================  ====================  ================  =========  =========  =====================

Nothing that joins two pins has less inductance than the least route
between them, so each element's two pins sit side by side on the core's
top edge where the element can span them: C1 beside VD1 and M1, C2 beside
VD2 and M2, each 2 um apart, and C3 81.5 um from VO. VD1 and VD2 each sit on 5 pF of undamped cap_cmim
and 5 pF damped by 3.2 ohm, so that each driver choke's cold end lands on
an RF ground beside its collector. The table below gives each element's
pins in the drawing and the least route that joins them outside the core,
along the core's edge, as TopMetal2 at the element's own width, with
Grover's inductance of a strip and the kit's sheet resistance, the formula
of the wiring estimates (layout/estimates.py). The decks carry each coil as
its winding plus that route in series (spice/clevra_pa.sp, parameters llc1
to lls2 and their resistances). A line is its own conductor between its
pins, so its route bounds only its series inductance, the value given as
z0 times its electrical length over 2 pi times 27 GHz. `make layout` prints
the same table and fails where an element is smaller than its route or
names a pin that the drawing lacks.

.. element routes begin
.. Written by layout/routes.py from the GDS that make layout draws of commit 0f26fdb; make datasheet rewrites it.

=======  ===============  ==========  ================  ==========  ==========  ============  ==================
Element  Pins             Value (pH)  Width (um)        Route (um)  Route (pH)  Route (mohm)  In the decks
=======  ===============  ==========  ================  ==========  ==========  ============  ==================
Lc1      C1, VD1          160.0       5.0               2.0         0.27        4.4           winding plus route
Lc2      C2, VD2          65.0        5.0               2.0         0.27        4.4           winding plus route
Lc3      C3, VO           700.0       5.0               81.5        57.82       179.3         winding plus route
Ls1      C1, M1           40.0        5.0               2.0         0.27        4.4           winding plus route
Ls2      C2, M2           10.0        5.0               2.0         0.27        4.4           winding plus route
TLin     RFIN, INL        576.1       5.0               132.3       88.85       291.1         its own length
TLout    C3, OUTL         181.4       5.0               140.0       114.08      308.0         its own length
E1 link  E1, tile ground  none        9.7               43.1        21.66       48.9          with its return
E2 link  E2, tile ground  none        10.0, 10.0, 10.0  10.0        0.87        3.7           with its return
E3 link  E3, tile ground  none        14.0, 14.0        10.0        1.12        3.9           with its return
=======  ===============  ==========  ================  ==========  ==========  ============  ==================

.. element routes end

Each emitter return, E1 to E3, is joined to the tile's ground by a
TopMetal2 link that the tile draws. Every pin that the tile must join (E1
to E3, GND and VCC) keeps the kit's TopMetal2 minimum space of 2.0 um from
every element's pins, from its route along the edge and from wherever a
coil's winding can sit. A winding is taken to cover its outer size from
either end of its pin pair, because the coils that share C1 and C2 lie side
by side, and `make layout` fails on a pin closer than that. Each link runs
out from its pin through the channel that the elements on either side
leave, less the minimum space from each. A coil reaches its outer size out
from the edge, and a line is taken to reach further than any coil, because
its length lies somewhere beyond its pins. A channel at least as wide as it
is deep holds a ground of the tile's own 10 um out. E2's three pins open
into a channel of 94.2 um and E3's two into one of 87.3 um, each 31.3 um
deep, so each of their links is a 10 um strap at the pin's width. E1's pin
lies in a channel of 9.7 um between INL and Lc1's winding, so its link runs
43.1 um out at that width, past the winding's 41.1 um by the minimum space,
to a ground that the tile lays beyond the winding.

Lc1 is wound on the side of its pins toward E1, its square from 95.0 to
136.1 um along the top edge and 41.1 um out. Its outer end is C1, from
which the winding leaves the edge, turns toward E1 and winds inward, and
its inner end crosses under the turns to VD1. E1's link and its arm inside
the core then run beside the winding's sides that carry Lc1's current
toward the edge, and their mutual inductance is -12.16 pH (-10.51 pH from
the link, -1.65 pH from the arm), k = -0.181 against le1 and Lc1, from
Neumann's integral over the drawn strips that `make layout` of commit
78c7f87 prints. The decks carry it (me1 in spice/clevra_pa.sp). A winding
of the other sense reverses its sign, which the decks do not cover.

The decks carry each return as its drawn bar-to-pin estimate plus its link
(le1 to le3 in spice/clevra_pa.sp), so le1 is 28.1 pH (6.45 pH of bar and
21.66 pH of link) and re1 0.110 ohm. The output stage's return is the
design's steepest sensitivity. The table below gives S21 at 27 GHz,
the worst S22 in band and OP1dB at slow_hot with 5 and 10 pH more on each
return, one at a time.

.. return sensitivity begin
.. Written by clevra/returns.py from the make return-sensitivity run of commit fa5ab8c-dirty on the extracted core, from the decks of the clean-clone CI run of commit bb21612; make return-sensitivity rewrites it.

The table below gives S21 at 27 GHz, the worst S22 across the band and OP1dB
at slow_hot with each emitter return's link as carried and with 5 and 10 pH
more, one return at a time. The first row holds the figures as carried, and
every other row the change from them, in dB.

======  ===============  ==========  ==================  =======================  ===========
Return  le carried (pH)  Added (pH)  S21 at 27 GHz (dB)  S22 in band, worst (dB)  OP1dB (dBm)
======  ===============  ==========  ==================  =======================  ===========
all     as carried       0           16.56               -8.06                    6.13
E1      28.1             +5          -0.06               0.00                     0.00
E1      28.1             +10         -0.13               0.00                     -0.01
E2      3.1              +5          -0.49               +0.10                    0.00
E2      3.1              +10         -1.01               +0.20                    -0.02
E3      12.4             +5          -1.09               +1.04                    -0.58
E3      12.4             +10         -2.14               +1.93                    -1.30
======  ===============  ==========  ==================  =======================  ===========

At slow_hot, with the links as carried, OP1dB is 6.13 dBm, S21 at 27 GHz
16.56 dB and S22 in the band at most -8.06 dB. E3 moves both most, OP1dB by
-1.30 dB and S21 by -2.14 dB with 10 pH more. Every figure comes from the
make return-sensitivity run of commit fa5ab8c-dirty on the extracted core,
from the decks of the clean-clone CI run of commit bb21612. Each case reruns
the sign-off run's own deck with only that return's inductance changed.

.. return sensitivity end

The decks of that run are without E1's return coupled to Lc1. The same run
reran the compress decks of the 8 seeds of slow_hot with 5 pH more on E3
(le3 17.4 pH): the least OP1dB is 5.37 dBm, on seed 2, against 5.96 dBm as
carried, so the row op1db_mismatch would keep 1.37 dB of its 4 dBm at
slow_hot with that much more on the output stage's return. Its seeds at
slow_cold, where the row is least (5.04 dBm in the CI run of commit
0f26fdb), were not rerun with the added inductance.

The DC drop that holds the collector peak at 1.32 V is not in Lc3 but in
the core's rppd resistor between VCC and VO, whose value moves by about 1 %
over temperature where a metal winding would move by a fifth. The table
below gives the DC current of each choke at each corner, at rest from the
sparam bench's operating point and at the 1-dB input from the compress
bench (the winding's current averaged over the step, interpolated to the
1-dB input as OP1dB is).

.. coil currents begin
.. Written by clevra/characteristics.py from the clean-clone CI run of commit 0f26fdb; make datasheet rewrites it.

=========  =============  =============  =============  =============  =============  =============
Corner     Lc1 rest (mA)  Lc1 1 dB (mA)  Lc2 rest (mA)  Lc2 1 dB (mA)  Lc3 rest (mA)  Lc3 1 dB (mA)
=========  =============  =============  =============  =============  =============  =============
typical    4.62           4.91           9.42           12.05          26.74          32.14
slow_hot   5.34           5.55           10.83          12.53          30.52          33.28
slow_cold  3.80           4.01           7.73           9.47           22.12          25.92
fast_hot   5.69           6.14           11.66          15.70          32.71          39.79
fast_cold  4.03           4.37           8.23           11.65          23.44          30.52
=========  =============  =============  =============  =============  =============  =============

.. coil currents end

10. Test fixture
----------------

Every bench drives the macro as a tile would (benches/fixture.sp). RFIN sees
a 50 ohm source and RFOUT a 50 ohm load. VCC comes through 0.5 nH and
0.2 ohm from a regulator whose DC path, a 1 H inductor, holds the pin at the
corner's supply at every operating point and carries a fixed current
through a run (benches/tile.sp). Each IREF pin is fed by a 1:1 kit PMOS
mirror on VCC, 2000 um by 1 um (4000 um for IREF3), whose master is trimmed
at the operating point so that the pin takes exactly its rated current at
its own voltage, and held through the run, and whose master current follows
VCC up to its nominal value and runs in power-down, as a tile's shared
reference does (benches/references.sp). The master rises in proportion to
the simulator's absolute temperature from its rating at 27 C. Every bench
prints the VCC pin, the simulator's temperature and the three pin currents
at its enabled operating point, and a run fails when the pin lies more than
1 mV from the corner's supply or a current more than 1 % from its rating at
that temperature (clevra/fixture.py). PD is driven by the kit's sg13g2_buf_8 on VCC
from a command with 100 ps edges. The supply current is the current into VCC
and the three IREF pins. The supply bench reads the quiescent power and the
power-down current as operating points. The wakeup, wakeup_gated, burst and
enable benches and the model's wake-up run start from the powered-down
operating point, which stands for a power-down long enough for every bias
and bypass node to settle, as when a link idles between bursts. Each first
solves the enabled operating point and keeps its regulator and trim
settings through the power-down (benches/fixture_hold.sp). The other
benches start from the enabled operating point, except startup, which
ramps the supply from zero.

Four benches change the fixture. The mirror bench drives each pin in turn
from the fixture's mirrors and from the least capacitive 1:1 kit mirror that
keeps 0.15 V of compliance at slow_cold (L = 0.6 um, 830 um, 1660 um for
IREF3, tables/source_mos.md), each connected through 10 mohm while the other
is disconnected and off. wakeup_gated turns the fixture's master currents
off while the PD pin is above three quarters of the supply and fully on
below a quarter, so that they follow the PD pin's edge. The overvoltage
bench holds the IREF pins above the VCC pin from voltage sources in place of
the mirrors. The enable bench drives the stated 50 ohm input rating from
before the enable until every collector has settled, 25 ns after it.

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
.. Written by clevra/ruggedness.py from the make ruggedness run of commit f5d4143 on the extracted core; make ruggedness rewrites it.

===========  ============  ====================  ==============  =====================  ===============
Phase (deg)  Load (ohm)    fast_hot input (dBm)  fast_hot stage  fast_cold input (dBm)  fast_cold stage
===========  ============  ====================  ==============  =====================  ===============
0            100.0 + j0.0  -6.00                 2               -7.06                  2
45           69.5 + j36.8  -6.02                 2               -7.16                  2
90           40.0 + j30.0  -5.64                 2               -6.72                  2
135          28.1 + j14.9  -5.12                 2               -6.18                  2
180          25.0 + j0.0   -8.31                 3               -10.87                 3
225          28.1 - j14.9  -9.72                 3               -12.38                 3
270          40.0 - j30.0  -8.77                 3               -11.50                 3
315          69.5 - j36.8  -6.59                 3               -9.54                  3
===========  ============  ====================  ==============  =====================  ===============

The least input at 2:1 is -12.38 dBm, where collector C3 reaches 1.6 V at
fast_cold and 225 degrees.

The table below gives every drive of each mismatched VSWR's search across
the mode changes, with the number of runs at it, those above the limit, and
the highest collector.

=====  ===========  ====  ===========  ===========  =============  =========  ====  ===========  =========
VSWR   Drive (dBm)  Runs  Above limit  Highest (V)  Run            Corner     Seed  Phase (deg)  Collector
=====  ===========  ====  ===========  ===========  =============  =========  ====  ===========  =========
1.2:1  -10.2        16    7            1.6048       burst restart  fast_cold  1     225          C3
1.2:1  -10.6        4     1            1.5870       burst restart  fast_cold  1     225          C3
1.2:1  -10.7        1     0            1.5826       burst restart  fast_cold  1     225          C3
1.5:1  -11.7        16    3            1.5998       burst restart  fast_cold  1     225          C3
1.5:1  -11.9        3     2            1.5910       burst restart  fast_cold  1     225          C3
1.5:1  -12.0        3     0            1.5865       burst restart  fast_cold  1     225          C3
2:1    -13.4        16    3            1.5934       burst restart  fast_cold  1     225          C3
2:1    -13.5        3     1            1.5888       burst restart  fast_cold  1     225          C3
2:1    -13.6        1     0            1.5844       burst restart  fast_cold  1     225          C3
=====  ===========  ====  ===========  ===========  =============  =========  ====  ===========  =========

At 1.2:1 the staircases cross at -9.82 dBm, and the mode changes rate -10.7
dBm, set by the burst restart on seed 1 at fast_cold and 225 degrees, where
C3 lies 4.2 mV within its limit. At 1.5:1 the staircases cross at -11.37
dBm, and the mode changes rate -12.0 dBm, set by the burst restart on seed 1
at fast_cold and 225 degrees, where C3 lies 1.2 mV within its limit. At 2:1
the staircases cross at -13.07 dBm, and the mode changes rate -13.6 dBm, set
by the burst restart on seed 1 at fast_cold and 225 degrees, where C3 lies
4.1 mV within its limit.

.. ruggedness end

The rating of each VSWR in section 3.1 is the least of its inputs over both
fast corners and all eight phases on the nominal part, and over 8 fixed
mismatch seeds at the corner and phase that set it and at the phases either
side of it. Each seeded staircase runs on its seed's own kit header, as the
sign-off's seeds do. The 50 ohm row comes from one run a corner, which must
lie within 0.1 dB of the crossing of the compress runs of the same corners,
or the run fails and rewrites neither table, and its seeds are those of
compress at both fast corners.

12. Power-combined variant clevra_pc
------------------------------------

clevra_pc is a second macro beside clevra_pa, for about 3 dB more output
power at the same collector limit. Both drivers are doubled, to 12 and 24
units, and drive two copies of clevra_pa's output stage, arrays A and B of
36 units each. Their outputs are combined in phase at RFOUT through two
branch lines of 30.4 ohm and 82 degrees, clevra_pa's output line scaled for
twice the far-end impedance, so that each array sees 10.9 ohm against
clevra_pa's 11.0 ohm and keeps its collector peak. Each array keeps its own
mirror, power-down switches, reference pin, 6 ohm drop and VO, and each
branch line ends in its own DC block, so that each array's only DC path is
its own choke and drop. Riso, 22 ohm in series with a 2 pF cap_cmim between
the two collector ports, damps the odd mode of the two arrays, which neither
RFOUT nor mu can see.

The core of clevra_pc is not drawn. Every figure of this section therefore
comes from its schematic with estimated wire loads: the wiring's series R
and L at the core's ports and the shunt wire loads of its floorplan
(layout/pc_floorplan.py), which places clevra_pa's drawn blocks. Its rows
are the project's own (signoff/clevra_pc.toml), not the specification's.
The specification's quiescent power row of 60 mW applies to clevra_pa only,
because the two output arrays alone take about 65 mW.

.. code-block:: text

                                   VD                       VD                     VOA                             VOB
                                    |                        |                      |                               |
                                   Lc1                      Lc2                   Lc3A                            Lc3B
                                    |                        |                      |                               |
    RFIN -- TLin --INL--+--Q1 x12--C1--Ls1--M1--+--Q2 x24--C2--Ls2--+--M2A--Q3A x36--C3A-- TLA (30.4 ohm, 82 deg) --OUTA--CbA--+
                        |                       |                   |                    |                                      |
                      BIAS1                   BIAS2                 |                Riso + Ciso                                +-- RFOUT
                    IREF1 PD                IREF2 PD                |                    |                                      |
                                                                    +--M2B--Q3B x36--C3B-- TLB (30.4 ohm, 82 deg) --OUTB--CbB--+
                                                                         BIAS3A, BIAS3B (IREF3A, IREF3B, PD)                Cout

12.1 Pins
~~~~~~~~~

The macro clevra_pc has the pins below, in this order.

=====================  ==============  ===========================================================================================
Pin                    Kind            Description
=====================  ==============  ===========================================================================================
RFIN                   RF input        50 ohm, DC-blocked inside, 2 kohm to GND
RFOUT                  RF output       50 ohm, DC-blocked inside, 2 kohm to GND
VCC                    supply          1.08 to 1.32 V
GND                    ground          emitters, substrate, RF ground
IREF1, IREF2           current input   3.0 mA each into the pin at 27 C when enabled, proportional to absolute temperature
IREF3A, IREF3B         current input   3.0 mA each at 27 C, one for each output array, proportional to absolute temperature
PD                     CMOS input      high (VCC) powers down, low enables
=====================  ==============  ===========================================================================================

12.2 Core pins
~~~~~~~~~~~~~~

The core clevra_pc_core is not drawn, so it has no pin shapes, boundary or
LEF abstract yet. Its ports are those of its schematic
(spice/clevra_pc_core.sp), given below in the order of its netlist with the
direction and use of its pin table, layout/clevra_pc_core.pins, which
follows them. The two arrays' base feeds M2A and M2B are two ports, which
the wiring estimate joins at a tee outside the core through about 25 um
each.

======  =========  ======  ==============================================================
Port    Direction  Use     Connection
======  =========  ======  ==============================================================
RFIN    input      analog  RF input, to the input line TLin
INL     inout      analog  end of TLin, stage 1 base feed
C1      inout      analog  stage 1 collector, to Lc1 and Ls1
M1      inout      analog  stage 2 base feed, from Ls1
C2      inout      analog  stage 2 collector, to Lc2 and Ls2
M2A     inout      analog  array A base feed, from the tee of Ls2
M2B     inout      analog  array B base feed, from the tee of Ls2
C3A     inout      analog  array A collector, to Lc3A and TLA
C3B     inout      analog  array B collector, to Lc3B and TLB
OUTA    inout      analog  far end of TLA, to its DC block
OUTB    inout      analog  far end of TLB, to its DC block
RFOUT   output     analog  RF output
VCC     inout      power   supply
VD      inout      power   drivers' filtered supply, to Lc1 and Lc2
VOA     inout      power   supply of Lc3A, through array A's 6 ohm drop
VOB     inout      power   supply of Lc3B, through array B's 6 ohm drop
GND     inout      ground  substrate and RF ground
E1      inout      ground  stage 1 emitters, to the tile's ground
E2      inout      ground  stage 2 emitters, to the tile's ground
E3A     inout      ground  array A emitters, to the tile's ground
E3B     inout      ground  array B emitters, to the tile's ground
IREF1   input      analog  stage 1 reference
IREF2   input      analog  stage 2 reference
IREF3A  input      analog  array A reference
IREF3B  input      analog  array B reference
PD      input      signal  power-down, 3.76 pF (model bench at typical, schematic)
======  =========  ======  ==============================================================

12.3 Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each row of signoff/clevra_pc.toml at every corner,
nominal, from the make pc-corners run of commit 060b496 on the schematic
with estimated wire loads (doc/clevra_pc_corners.md), with the tile's
references proportional to absolute temperature and the damped drivers of
section 12.7. An asterisk marks a corner at which the sign-off runs the row,
and MISSED a figure past its limit. The quiescent row is held at typical
only. The rows
over mismatch run on their 8 seeds in the sign-off only, OP1dB at slow_hot
and the collectors at fast_cold.

==============  ===============  ==========  ==========  =========  =============  =========
Row             Limit            typical     slow_hot    slow_cold  fast_hot       fast_cold
==============  ===============  ==========  ==========  =========  =============  =========
s21_27g         at least 10 dB   20.73*      18.3*       19.9       21.07          22.43
s21_band        at least 7 dB    19.99*      17.4*       18.99      20.53          21.88
s11_band        at most -7 dB    -18.17*     -15.72*     -16.66     -18.86         -19.07
s22_band        at most -5 dB    -10.19*     -10.46      -10.54     -9.938*        -10.15
mu              at least 1       1.052*      1.048       1.048*     1.057          1.058
iref_headroom   at least 0.15 V  0.334*      0.2296      0.173*     0.5055         0.437
mirror_peaking  at most 1.2      1.101*      1.127       1.18*      1.206* MISSED  1.146
op1db           at least 7 dBm   10.72*      9.017*      8.823*     12.37          11.15
vce3a_peak      at most 1.6 V    1.342*      1.125       1.184      1.502*         1.523*
vce3b_peak      at most 1.6 V    1.339*      1.123       1.181      1.499*         1.52*
vce1_peak       at most 1.6 V    1.14*       0.9775      1.022      1.262*         1.285*
vce2_peak       at most 1.6 V    1.271*      1.066       1.115      1.435*         1.446*
wakeup          at most 50 ns    14.15*      14.04       19.74*     9.889          14.7
function        at least 10 dB   20.72*      18.31*      19.86*     21.08*         22.37*
pd_current      at most 2 uA     0.02605*    0.1189      0.0005494  1.884*         0.01169
quiescent       at most 115 mW   112*        116 MISSED  83.43      150.5 MISSED   107.3
enable_peak     at most 1.6 V    1.333*      1.134       1.198      1.45           1.572*
startup         at most 1 mV     0.0007338*  0.001837    0.00134    0.002873*      0.00328
odd_ring        at most 0.06 mV  0.02627*    0.02744     0.02593    0.02751*       0.02656
odd_startup     at most 1 mV     1.121e-07*  7.317e-08   6.618e-08  7.945e-07*     6.821e-07
model_gain      at most 0.5 dB   0.04233*    0.03376*    0.02669*   0.03817*       0.04126*
==============  ===============  ==========  ==========  =========  =============  =========

OP1dB is least at slow_cold, 8.82 dBm, against 9.02 dBm at slow_hot, so the
sign-off holds the row at both. The table was not run again once the output
arrays' mirror switches took their wells on their sources. In the CI run of
commit bb21612 mirror_peaking is 1.108 at typical, 1.180 at slow_cold and
1.174 at fast_hot, and the row has left signoff/pending.

12.4 Large signal
~~~~~~~~~~~~~~~~~

The large-signal figures of clevra_pc come from a run of its own,
`make pc-large-signal` (clevra/large_signal.py), named in the tables below.
It runs clevra_pc's compress bench nominal at every corner, and on each
corner's kit header and schematic it drives the staircase of section 6.1
(benches/large_signal.sp) from that run's 1-dB input, with the same steps,
read in the same way. The DC power is the VCC pin's voltage times the
current into VCC and the four IREF pins. The collector efficiency is the
output power over the DC current of both output chokes times the VCC pin's
voltage. C3A and C3B are each read against their own emitter port. The
phase is also given at the input of -10.1 dBm that the compress runs print
(benches/rating.sp).

.. pc large signal begin
.. Written by clevra/large_signal.py from the make pc-large-signal run of commit 099487c on the schematic with estimated wire loads; make pc-large-signal rewrites it.

The main figures of each corner are given below: the largest output and PAE
of the staircase, and the output, gain and PAE at the 1-dB input.

=========  ====================  ===============  ===============  ===========  ==================  ================
Corner     Largest output (dBm)  Kind             Largest PAE (%)  OP1dB (dBm)  Gain at OP1dB (dB)  PAE at OP1dB (%)
=========  ====================  ===============  ===============  ===========  ==================  ================
typical    13.59                 largest reached  13.5             10.71        19.62               8.8
slow_hot   11.82                 largest reached  10.6             9.02         17.21               6.3
slow_cold  12.08                 largest reached  12.9             8.79         18.75               7.7
fast_hot   14.83                 largest reached  13.7             12.37        19.99               9.6
fast_cold  14.75                 largest reached  15.5             11.09        21.26               9.3
=========  ====================  ===============  ===============  ===========  ==================  ================

The table below gives the large-signal figures of each corner: small-signal
gain at the lowest step, output and efficiency at the 1-dB input, and the
largest output and PAE of the staircase.

=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================
Corner     Gain (dB)  1-dB input (dBm)  OP1dB (dBm)  Largest output (dBm)  At input (dBm)  Kind             Largest PAE (%)  At output (dBm)  PAE at 1 dB (%)  Collector efficiency at 1 dB (%)
=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================
typical    20.69      -8.91             10.71        13.59                 -2.91           largest reached  13.5             13.59            8.8              14.8
slow_hot   18.25      -8.19             9.02         11.82                 -2.19           largest reached  10.6             11.82            6.3              11.1
slow_cold  19.85      -9.95             8.79         12.08                 -3.95           largest reached  12.9             12.08            7.7              13.1
fast_hot   21.04      -7.62             12.37        14.83                 -1.62           largest reached  13.7             14.83            9.6              16.1
fast_cold  22.40      -10.17            11.09        14.75                 -4.17           largest reached  15.5             14.75            9.3              15.0
=========  =========  ================  ===========  ====================  ==============  ===============  ===============  ===============  ===============  ================================

At the 1-dB input of its compress runs the gain of the staircase lies 1.04
to 1.14 dB below its lowest step, and its output lies within 0.033 dB of
OP1dB in its compress runs (at fast_cold). At every corner the output still
rises by more than 0.01 dB a step at the top of the staircase, 6 dB past the
1-dB input, so the figure given is the largest output reached, not Psat. At
every corner the PAE is largest at the top step, so its peak lies past the
staircase.

The next table gives the phase of the output at the 1-dB input and at the
input rating of -10.1 dBm against the lowest step, the harmonics at RFOUT at
the 1-dB input, and the input at which the first collector reaches 1.6 V
against its emitter. At the input rating the phase moves most at fast_cold,
by +4.28 degrees. The first collector to reach 1.6 V is C3A at fast_cold, at
-7.28 dBm, 2.82 dB above the input rating.

=========  ===================  ========================  ================  ================  ==============  ==============
Corner     AM-PM at 1 dB (deg)  AM-PM at -10.1 dBm (deg)  H2 at 1 dB (dBc)  H3 at 1 dB (dBc)  First at 1.6 V  Crossing (dBm)
=========  ===================  ========================  ================  ================  ==============  ==============
typical    +2.30                +1.79                     -34.1             -34.4             none            above -2.91
slow_hot   -0.02                +0.01                     -42.1             -36.8             none            above -2.19
slow_cold  +1.98                +1.91                     -35.3             -34.4             none            above -3.95
fast_hot   +2.15                +1.35                     -33.5             -34.8             C2              -1.81
fast_cold  +4.23                +4.28                     -28.5             -32.9             C3A             -7.28
=========  ===================  ========================  ================  ================  ==============  ==============

The steps at typical are given below every 2 dB, with each collector's peak
against its emitter.

====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  =======  =======  ========  ========
Past 1-dB input (dB)  Input (dBm)  Output (dBm)  Gain (dB)  AM-PM (deg)  Pdc (mW)  PAE (%)  Collector efficiency (%)  C1 (V)  C2 (V)  C3A (V)  C3B (V)  H2 (dBc)  H3 (dBc)
====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  =======  =======  ========  ========
-20                   -28.91       -8.23         20.69      +0.00        112.2     0.1      0.2                       1.039   1.051   1.027    1.027    -57.1     -77.3
-18                   -26.91       -6.23         20.68      +0.01        112.3     0.2      0.4                       1.042   1.059   1.039    1.039    -55.1     -73.3
-16                   -24.91       -4.24         20.67      +0.04        112.4     0.3      0.6                       1.047   1.069   1.054    1.054    -53.0     -69.2
-14                   -22.91       -2.26         20.66      +0.07        112.7     0.5      0.9                       1.053   1.081   1.073    1.073    -50.9     -65.2
-12                   -20.91       -0.28         20.63      +0.13        113.1     0.8      1.4                       1.059   1.096   1.097    1.096    -48.9     -61.1
-10                   -18.91       1.68          20.59      +0.22        113.8     1.3      2.2                       1.068   1.115   1.125    1.124    -46.7     -56.9
-8                    -16.91       3.62          20.53      +0.36        114.9     2.0      3.4                       1.078   1.137   1.159    1.159    -44.5     -52.7
-6                    -14.91       5.52          20.43      +0.59        116.6     3.0      5.2                       1.091   1.165   1.201    1.200    -42.0     -48.3
-4                    -12.91       7.36          20.28      +0.95        119.5     4.5      7.8                       1.105   1.197   1.247    1.245    -39.5     -43.7
-2                    -10.91       9.11          20.02      +1.51        124.3     6.5      11.0                      1.122   1.233   1.295    1.293    -36.7     -39.0
+0                    -8.91        10.71         19.62      +2.30        131.9     8.8      14.8                      1.140   1.271   1.342    1.339    -34.1     -34.4
+2                    -6.91        12.11         19.02      +3.16        142.8     11.2     18.5                      1.161   1.310   1.384    1.379    -32.4     -30.1
+4                    -4.91        13.05         17.97      +3.44        154.7     12.9     21.1                      1.187   1.346   1.410    1.403    -34.9     -24.3
+6                    -2.91        13.59         16.50      +2.91        165.6     13.5     22.6                      1.217   1.385   1.408    1.408    -33.4     -21.0
====================  ===========  ============  =========  ===========  ========  =======  ========================  ======  ======  =======  =======  ========  ========

.. pc large signal end

The plot below gives the gain and the PAE against the output power and the
AM-PM against the available input power at every corner. The plot has no
model curves, because make model-records writes the AM-AM records of
clevra_pa's fit only. Its caption names the
run.

.. image:: clevra_pc_large_signal.png

12.5 Balance of the two arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compress bench prints the balance of the two arrays at the 1-dB input,
array A over array B, as the difference of their collector peaks and as the
ratio of their collector swings at 27 GHz. No row judges it, because each
array's collector is held on its own. The table below gives it at every
corner from the compress runs of the make pc-large-signal run of commit
099487c.

=========  ===========  =======  =======  =============  =============
Corner     OP1dB (dBm)  C3A (V)  C3B (V)  A less B (mV)  A over B (dB)
=========  ===========  =======  =======  =============  =============
typical    10.71        1.3416   1.3388   +2.83          +0.0002
slow_hot   9.01         1.1245   1.1228   +1.66          +0.0035
slow_cold  8.81         1.1836   1.1813   +2.32          +0.0040
fast_hot   12.37        1.5020   1.4990   +2.97          -0.0028
fast_cold  11.12        1.5220   1.5184   +3.63          -0.0030
=========  ===========  =======  =======  =============  =============

On the nominal part the two arrays' peaks lie within 3.7 mV of each other
at every corner. The table below gives the balance over the 8 fixed seeds
of slow_hot, at which the sign-off holds OP1dB over mismatch, from signoff
sim of clevra_pc's compress bench at slow_hot with `--samples 8` on the
design of commit 9bf9265, schematic with estimated wire loads.

====  ===========  =======  =======  =============  =============
Seed  OP1dB (dBm)  C3A (V)  C3B (V)  A less B (mV)  A over B (dB)
====  ===========  =======  =======  =============  =============
1     9.01         1.1333   1.1204   +12.87         -0.0852
2     8.88         1.1150   1.1048   +10.19         -0.0588
3     8.99         1.1300   1.1269   +3.13          +0.0857
4     8.77         1.1227   1.1066   +16.05         -0.1577
5     8.94         1.1165   1.1141   +2.41          -0.0654
6     9.01         1.1283   1.1072   +21.08         -0.0134
7     9.07         1.1330   1.1303   +2.68          -0.0707
8     9.09         1.1210   1.1344   -13.40         +0.0370
====  ===========  =======  =======  =============  =============

Over the seeds the peaks differ by -13.4 to +21.1 mV, most on seed 6, and
the swings by -0.158 to +0.086 dB, most on seed 4. The higher peak falls on
array A on 7 seeds and on array B on 1.

12.6 One array's reference low or off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each array has its own reference pin, mirror and drop, so that an array
whose reference falls does not move the other's bias.
`make pc-one-reference` (clevra/one_reference.py) runs the enable bench at
fast_cold, the corner of the highest collector peaks, with IREF3B's source
at its rating, at half and at zero, and IREF3A at its rating. Its record is
doc/clevra_pc_one_reference.md, from the make pc-one-reference run of
commit 0510667 on the schematic with estimated wire loads, with the tile's
references proportional to absolute temperature (2.53 mA at -20 C) and the
damped drivers of section 12.7. Each drop is the mean from the VCC pin to
the array's VO over the enable run's last nanosecond, and each collector is
read against its own emitter port. Riso's current is worked out from the
voltage between the two collector ports, across Riso and Ciso in series at
their drawn 22 ohm and 2 pF.

The table below gives, for each IREF3B source, both drops, array A's
settled collector, the highest collector of any stage over the enable
bench's four runs with its stage and run, and Riso's peak current and its
dissipation over the enable run's last nanosecond.

==============  ==========  ==========  ===============  ===========  =====  =============  =================  =====================
IREF3B source   Drop A (V)  Drop B (V)  C3A settled (V)  Highest (V)  Stage  Run            Riso peak (mA)     Riso settled (mW)
==============  ==========  ==========  ===============  ===========  =====  =============  =================  =====================
rated           0.1814      0.1814      1.5249           1.5721       C3A    PD command     0.28               0.001
half            0.1848      0.1402      1.5328           1.5817       C3A    burst restart  11.54              0.083
zero            0.1898      0.0018      1.4740           1.5244       C2     burst restart  22.27              3.462
==============  ==========  ==========  ===============  ===========  =====  =============  =================  =====================

With IREF3B at half, array A keeps its own drop (0.181 V rated, 0.185 V)
and its settled collector rises by 7.9 mV. Its highest peak is 1.5817 V
after the burst restart, within 1.6 V but 2.2 mV past the rating's limit of
1.5795 V, so the input rating of section 12.7 holds with both array
references at their rating. With IREF3B at zero, array A's collector falls
by 51 mV settled and C2 is the highest collector. Riso then carries half of
array A's current, 22.3 mA peak and 12.5 mA RMS, and dissipates 3.46 mW
settled and up to 5.21 mW over any nanosecond. Its contacts are judged at
that peak, a ratio of 0.844 of the kit's density (layout/pc_floorplan.py).

12.7 Ratings
~~~~~~~~~~~~

clevra_pc is rated from its own runs, on its schematic with estimated wire
loads. Its 50 ohm input rating is the largest 0.1 dB step at which every
collector stays within 1.6 V less clevra_pc's own allowance across the
enable bench's four mode changes (the enable, the burst onset, the burst
restart after its worst gap and the PD command), nominal at both fast
corners and on the 8 seeds of fast_cold. The table below gives the
ratings.

======================================  ===========  ================================================================================
Rating                                  Value        Set by
======================================  ===========  ================================================================================
Available input power into 50 ohm       -10.1 dBm    the PD command on seed 6 of fast_cold, C3A 1.5780 V (1.5814 V at -10.0 dBm)
Allowance below 1.6 V                   20.6 mV      step error 6.87 mV, thermal lag 5.39 mV, regulator 8.34 mV (make allowance MACRO=pc)
Burst restart gap                       0.15 ns      the gap of make burst-gap MACRO=pc that lifts the restart most (doc/clevra_pc_burst_gap.md)
======================================  ===========  ================================================================================

The allowance covers the staircase's step error at 1 ps against 0.25 ps
(C2 at fast_hot), the thermal lag of a drive held at the crossing (C3A at
fast_cold) and the regulator's 0.2 ohm times the supply current's rise of
41.7 mA to the least compress crossing (seed 6 of fast_cold), so every
collector must stay within 1.5794 V. The step error and the lag come from
make allowance MACRO=pc of commit f5d4143, and the regulator's term from the
run before it. The rating comes from signoff sim of the enable bench at
fast_cold over its 8 seeds (commit 3d20b70), and the row
enable_peak_mismatch of signoff/clevra_pc.toml holds it (1.5780 V on seed 6
in the CI run of commit bb21612). At fast_hot the
nominal part peaks at 1.4501 V. The least compress crossing less the
allowance gives -8.2 dBm, so compress does not bind. clevra_pc's PD command
comes 6 ns after the restart, because its first driver settles more slowly
after a restart (doc/notes/pc-restart-settle.md). Its 50 ohm rating and its
four mirror pins at 3 sigma, over 32 seeds as for clevra_pa, are to be
recorded in doc/clevra_pc_three_sigma.md by `make sigma MACRO=pc`, which has
not run over 32 seeds yet (signoff/pending, pc_sigma).

Each driver's mirror loop has a 1010 um series switch at L = 0.3 um and an
rppd of about 12.5 ohm (12.2 ohm in the second), which holds the drivers' IREF pins' peak ratio
within 1.180 over the five corners (doc/notes/pc-mirror-damping.md). The
output arrays' pins, clevra_pa's stage 3 on clevra_pc's wire loads, peaked
at 1.2056 at fast_hot. With stage 3's switch well on its source (clevra_pa's
mirror fix, doc/notes/mirror-seed-spread.md) every pin of clevra_pc peaks
within 1.174 at fast_hot and 1.180 at slow_cold (CI run of commit bb21612).
The arrays' own loop for clevra_pc's decoupling (design review AR32) and the
pins over the seeds wait for the drawn variant. The
switches raise the power-down current at fast_hot to 1.884 uA, within
2 uA.

The ratings into mismatched loads come so far from
`make ruggedness MACRO=pc RUGGED_NOMINAL=1` only, on the nominal parts of
both fast corners (doc/clevra_pc_ruggedness.md): 1.2:1 at -11.4 dBm,
1.5:1 at -12.9 dBm and 2:1 at -14.2 dBm across the mode changes, each set
by the PD command at fast_cold and 225 degrees. The seeds were not run, so
these are not ratings yet (signoff/pending, pc_ratings).
