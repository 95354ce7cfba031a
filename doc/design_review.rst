Clevra design review
====================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and who worked concrete cases through it by hand
from the kit's VBIC and corner files. Each finding below was fixed in the plan
before the first circuit. The last column names the bench or run that covers
the finding, as it stands in this tree.

The first circuit departs from the corrected plan in three places, each with
its note under doc/notes. The output stage has 36 units against 4 references
(a mirror ratio of 9, 27 mA), because 34 units gave 3.8 dBm at slow_hot. The
driver chokes return to VD, a supply filtered from VCC inside the core,
because a shared VCC closed a loop through the three stages near 2 to 3 GHz.
The interstage series capacitors are split into one cap_cmim per unit, so
that each unit keeps its own base ballast.

1. Findings
-----------

The table gives each finding with its failing case, its severity, the fix and
the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A reference unit at a lower density than its array, with a ratioed
       ballast, runs the array at the reference's density. The IREF pin then
       sits at 0.976 V at slow_cold and the tile's PMOS source keeps 0.095 V
       instead of 0.15 V.
     - blocks a requirement
     - One density, 0.75 mA a unit, for array and reference, with equal
       ballast. Stage 3 has 34 units in the plan and 36 as built.
     - sparam prints each IREF pin voltage, one on-switch from its bias
       node (0.927 V at slow_cold on the first schematic); op1db and s21_27g
       at slow_cold
   * - DR2
     - Beta of 164 to 221 at slow_hot with a mirror ratio near 60 takes 23 to
       30 % of IREF3 as base current, so stage 3 runs 14 to 25 % low and
       OP1dB falls near 3 dBm.
     - blocks a requirement
     - Mirror ratios of 4, 5 and 8.5 with references of several units, and
       IREF3 of 3 mA. No beta helper fits at 1.08 V.
     - op1db at slow_hot; sparam prints each stage's current over its IREF
   * - DR3
     - An L-section output match moves the collector load from 7.8 to
       10.6 ohm as cap_cmim moves 10 %, and Vce peaks at 1.61 to 1.65 V at
       the fast corners.
     - likely to fail a row
     - A line section near a quarter wave does most of the transformation;
       the shunt cap_cmim only trims.
     - vce_peak at fast_hot and fast_cold
   * - DR4
     - The load line assumed a fundamental collector current equal to the
       quiescent current. With the base held by the mirror it is 1.3 to 1.9
       times larger, and Vce peaks at 1.63 to 1.81 V at the fast corners.
     - blocks a requirement
     - The load (near 6.8 ohm) is set from the current at the output stage's
       own 1-dB point at fast_cold, and vce_peak_v is read at the
       interpolated 1-dB input with 0.5 dB steps near compression.
     - vce_peak and vce_peak_mismatch
   * - DR5
     - At 9 ohm and 0.25 V the collector gives 5.4 dBm, which is 3.7 dBm at
       RFOUT after the line and damping. Second-harmonic current adds 40 to
       70 mV to the peak where the collector sees 10 ohm or more at 54 GHz.
     - blocks a requirement
     - Collector power is budgeted rather than amplitude (0.23 V at 34 mA),
       damping at the output is kept under 0.3 dB, and 30 mV is reserved for
       harmonics.
     - op1db and s22_band; compress prints the collector peak
   * - DR6
     - Stage 2 at 9 mA reaches its own 1-dB point 0.5 to 2 dB before the
       output stage needs its drive, so two stages compress together.
     - likely to fail a row
     - Gain moves to the output stage, and each driver reaches its own 1-dB
       point at least 3 dB after the next stage.
     - compress prints each driver's collector amplitude at the 1-dB input
   * - DR7
     - One reference instance against its array gives a 10 % mirror-ratio
       sigma, so one of 8 seeds fails op1db_mismatch with 20 to 90 %
       likelihood and quiescent_mismatch with 51 to 87 %.
     - likely to fail a row
     - References of several separate instances at the array centre, and a
       2.5 sigma allowance in the power and OP1dB budgets.
     - op1db_mismatch, quiescent_mismatch
   * - DR8
     - The first plan's 15 or 16 output units carry 3.6 to 7.4 mA peaks each
       at OP1dB, outside the model's 3 mA range.
     - weakens margin
     - 0.75 mA a unit quiescent, so that the peak is near 2 mA.
     - compress prints icunit_peak_ma, the output array's collector bus
       current over its 36 units
   * - DR9
     - Benches that start at zero HBT current stall on self-heating. After PD
       the supply rings for 40 to 60 ns, and units enabled within 15 ns of
       power-down start warm.
     - likely to fail a row
     - Benches start enabled and assert PD inside the run, at least 25 ns
       before an enable and 50 ns before the power-down current is averaged.
       startup alone starts from zero with uic. Every transient prints the
       time that it reached.
     - wakeup, burst, supply and startup at slow_cold and fast_cold
   * - DR10
     - An operating point from ngspice's transient fallback can leave a bias
       node part-charged, so mu could pass at a bias that the amplifier never
       has.
     - likely to fail a row, or pass one falsely
     - sparam prints the stage currents and the IREF pin voltages, and its
       measurement fails on the fallback.
     - sparam at every corner; tests/test_sparam.py
   * - DR11
     - The CPU budget did not add up to the plan's 60 minutes.
     - weakens margin (CI time)
     - One transient of at most 80 ns per corner for the model bench, a 1 ps
       step on the RF benches and about 24 compress steps.
     - CI wall time in README.md. The model bench took about 10 minutes a
       corner in the CI run of commit c398bb6, and that run took 65 minutes,
       over the 30-minute aim, most of the excess in the planted faults.
       The CI run of commit 0b72291 took 34.2 minutes (AR7)
   * - DR12
     - At enable about 40 mA rises within nanoseconds through the 0.5 nH
       feed, so VCC droops near 50 mV and the reference sources lose
       headroom.
     - weakens margin
     - The droop is carried in the wake-up budget and the decoupling is
       damped to a Q near 2.
     - wakeup at slow_cold

2. Layout and wiring
--------------------

The change of plan that draws and extracts the core was reviewed in the same
way, by a reviewer who had the specification, the plan, the kit notes and the
first circuit. A second reading of the plan added the case SR2, which is the
same fault as LR1 and LR2 seen from the output stage's transconductance. The
table gives each finding with the run or printout that covers it. Figures
named there come from the extracted core unless the row says schematic.

The drawn core departs from the plan in four places, each with its note
under doc/notes. The output stage sees about 11 ohm rather than 6.8 ohm,
through a 21.5 ohm line of 86 degrees, and its choke was 700 pH with a
7.5 ohm winding, whose drop of the DC current that rises under drive held
the collector peak at the fast corners. That winding could not be built,
and section 4 (AR4) moved the drop into a drawn rppd resistor and the line
to 82 degrees. The power-down switches had 55 um fingers, because the
extraction makes a device of every finger, until section 6 moved the series
switches into the mirrors' diode connections at 10 um fingers. VCC and GND
enter along the bottom edge only. The bias nodes are read at the IREF pins,
because the extracted core's inner nets cannot be probed through clevra_pa.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - ngspice ties every node named GND to ground, even a subcircuit port,
       so a return impedance placed at the core's GND port is shorted and
       S21 does not move.
     - blocks a requirement
     - The stage subcircuits' emitter port is VEE and the core has the
       emitter-return ports E1, E2 and E3, which clevra_pa joins to GND
       through their series R and L.
     - sparam prints the DC drop across each return (ve1_mv, ve2_mv and
       ve3_mv of 0.34, 0.41 and 0.69 mV at typical in the CI run of commit
       05acc3a)
   * - LR2
     - 10 pH and 0.1 ohm on the stage 3 return cost 1.3 to 1.7 dB of S21
       and lowered OP1dB at slow_hot from 4.07 to 3.90 dBm (schematic).
     - blocks a requirement
     - The schematic was sized with 12 pH and 0.1 ohm on that return, then
       with the drawn returns that make layout prints plus a 3 pH link from
       each E pin into the tile's ground (13.4 pH on E3).
     - op1db at slow_hot with the estimates in clevra_pa; the printout of
       make layout
   * - LR3
     - A bar fed at its centre puts the output units' emitters 0.9 to
       1.8 mV above the references at slow_hot, which no run sees because
       the extraction has no resistance.
     - likely to fail a row
     - The stage 3 units have one emitter bar a row, tapped at every unit
       and strapped at both ends. The layout script prints every unit's
       offset.
     - make layout prints the offsets; the worst is -0.375 mV (upper row,
       first unit) against 0.5 mV, from the drawing of commit 05acc3a
   * - LR4
     - The kit cell brings its emitter to Metal2 through its own vias, so a
       left-out via between strap and bar opens nothing and the layout
       fault would go uncaught.
     - blocks a requirement
     - The layout fault is an emitter strap of one output unit that stops
       short of its bar.
     - the stage3_emitter_strap fault in signoff/clevra_core.toml, caught by
       LVS (port E3 lacks one npn13g2 emitter)
   * - LR5
     - The base feed to the 36 coupling capacitors carries 27 to 39 fF
       against the 15 fF estimated, which moves the interstage peak near
       21 GHz and lowers OP1dB at slow_hot by 0.3 to 0.6 dB.
     - likely to fail a row
     - The wire loads were worked from the floorplan and the networks
       re-centred on the schematic, then re-centred again on the extracted
       core, whose M2 carries 46 fF and C3 113 fF (extraction of commit
       c18be3d).
     - op1db at slow_hot; compress prints c1_amp_v and c2_amp_v
   * - LR6
     - Once every row simulates the extracted core, a circuit fault that
       patches only the schematic leaves the drawn circuit unchanged and
       goes uncaught.
     - blocks a requirement
     - The stage 3 switch fault patches the layout script as well as the
       schematic, and its entry remakes the GDS with make layout.
     - the stage3_series_switch_nmos fault in signoff/clevra.toml, caught by
       function_typical on the extracted core
   * - SR2
     - With no series wiring in the core, a stage 3 transconductance near
       1 S and 10 pH in its emitter return (1.7 ohm at 27 GHz) halve the
       effective gain, so a design that signs off at 13 dB gives about 7 dB.
       Collector inductance also moves the 7 ohm load line.
     - blocks a requirement
     - As LR1 and LR2. clevra_pa also carries the drawn series R and L of
       the stage 3 collector bus (13.5 pH), its base feed (32.5 pH) and every
       other RF path longer than about 50 um.
     - every row; sparam and compress read the output at the core's own
       ports, v(C3) minus v(E3) for the collector peak

3. Wake-up bench
----------------

A second reading of the plan found the case SR1 in the wake-up bench. It
was fixed in the bench and its measurement, and clevra/wakeup.py's tests
hold the failing case.

The bench first powered down for 25 ns, which left the planted bypass fault
(the stage 2 bias bypass at 100 pF) uncaught, because VB2 fell only from
862 to 642 mV in that time (finding AR5 of section 4). The bench now holds
PD for 1 us with the tone off and turns the tone on 5 ns before the enable
(doc/notes/wakeup-long-power-down.md). The drawn core wakes 0.7 to 0.8 ns
later at the slow corners after the long power-down, and within 0.04 ns of
the old figures elsewhere (signoff sim wakeup at each corner, extracted core
of commit cc2ed7d).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The wake-up run ended 50 ns after the enable and took its last 5 ns
       as the settled gain. A gain short of settled by 6 dB x exp(-t/30 ns)
       enters the 1 dB band at 54 ns and misses the limit, but it is still
       low at the end of such a run, so the bench read about 30 ns and
       passed it.
     - passes a row falsely
     - The settled gain is taken over whole cycles before PD is asserted,
       the enable is the PD driver's input edge, the run goes on 61 ns
       after it, and the figure is the last entry into the 1 dB band. A band
       never entered, or left again, fails the measurement.
     - wakeup at every corner; tests/test_wakeup.py gives 53.74 ns for that
       tail


4. Drawn and extracted amplifier
--------------------------------

The landed amplifier of commit 994221a was read by one reviewer, who had
the project, the kit's process specification and its model files and
worked each case by hand from the drawn widths and the kit's tables. The
table gives each finding with the run that covers it. Unless a row says
otherwise, its figures come from `signoff sim` on the extracted core of
commit 69ad72d, the resized design, run one bench at a time.

The resized design departs from the plan in one place. The plan's target of
57 mW over mismatch is missed: the 8 seeds at typical span 51.2 to
58.1 mW (signoff sim supply --corner typical --samples 8), inside the
60 mW limit, because the larger drivers of AR1 add about 4.5 mW.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - OP1dB at slow_hot over 8 fixed seeds spanned 3.94 to 5.07 dBm, two
       seeds below 4 dBm, while the mismatch rows ran at typical only. The
       stage 1 mirror ratio spanned 3.52 to 5.21 over the same seeds, on a
       single reference instance.
     - blocks a requirement
     - Each mismatch row runs where its figure is worst. Stage 1 has 6
       units on 2 references (IREF1 1.5 mA) and stage 2 12 units on its 2
       references (doc/notes/slow-hot-op1db-mismatch.md).
     - op1db_mismatch at slow_hot: 4.72 to 5.35 dBm over the 8 seeds,
       4.88 dBm nominal (signoff sim compress --corner slow_hot
       --samples 8)
   * - AR2
     - The VD resistor carried both drivers' current through 6 contacts at
       each end and 1.96 um of Metal1, 5 to 10 times the kit's density.
     - blocks a requirement (wear-out open)
     - make layout prints every drawn DC path with its current at the fast
       corners' 1-dB input and its ratio to the kit's limit, and fails
       above 1. The VD resistor is rsil 31 by 26.33 um with 91 contacts an
       end (doc/notes/current-densities.md).
     - make layout: worst ratio 0.938 (the stage 1 bias line's Via2 stack)
       on the drawing of commit f83ce14
   * - AR3
     - Each unit's collector left through a 0.6 um Metal1 strap at 1.2 mA,
       and IREF3 ran 2.25 mA up a 0.9 um Metal3 lane and 3 mA along a
       1.5 um Metal4 track.
     - blocks a requirement (wear-out open)
     - As AR2. The collector straps cover the kit cell's 1.85 um strip, a
       3 um Metal3 tee feeds both lower references and the track is 2.5 um.
       The output feedback resistor, which carries DC, was widened too.
     - make layout, as AR2
   * - AR4
     - The output choke's 7.5 ohm winding on 700 pH cannot carry 43 mA,
       and with the metal's temperature coefficient the same winding put the
       collector at 1.591 V at fast_cold and OP1dB at 4.03 dBm at slow_hot.
     - blocks a requirement
     - Every coil is a TopMetal2 spiral sized for its current
       (tables/coils.md) with 3800 ppm/K in the model. The drop is a
       6.0 ohm rppd in the core between VCC and VO, 63 um wide for its
       contacts, bypassed at VO, and the output line is 82 degrees
       (doc/notes/output-choke-winding.md).
     - vce_peak: 1.551 V at fast_cold and 1.517 V at fast_hot;
       vce_peak_mismatch at fast_hot 1.512 to 1.525 V and at fast_cold
       1.548 to 1.562 V over the 8 seeds (CI run of commit b20f93d); the
       datasheet's coil table, with each choke's current at rest and at
       the 1-dB input
   * - AR5
     - The wakeup bench powered down for 25 ns, so the bypass fault at
       100 pF woke in 16 to 23 ns and went uncaught.
     - likely to pass a slip
     - The wake-up runs of the wakeup bench and the model bench start from
       the powered-down operating point, which every bias and bypass node
       has reached.
     - wakeup: 3.93 to 6.89 ns over the corners; the bypass fault wakes
       in 49.4 to 71.0 ns and fails the row at four corners (CI run of
       commit 84db7dd). The run goes on 80 ns past the enable, because
       signoff counts a band never entered as no value, which catches no
       fault
   * - AR6
     - Into a 2:1 VSWR load at the fast corners' 50 ohm 1-dB drive the
       collector peaked above 1.6 V at some phases.
     - weakens margin (no row)
     - make ruggedness records the collector peak and output power at
       eight phases at each fast corner, then tries 1.2:1 and 1.1:1 VSWR,
       and the datasheet rates the largest VSWR tried at which every
       phase holds 1.6 V. The target of 1.6 V at every phase of 2:1 is not
       met (doc/notes/vswr-collector-peak.md).
     - make ruggedness of commit 1b8f659: worst 1.760 V at fast_cold and
       225 degrees at 2:1, above 1.6 V at 7 of 16 phases (180 to 315
       degrees); 1.603 V at 1.2:1 and 1.578 V at 1.1:1, so the load rating
       is 1.1:1; datasheet sections 3 and 11
   * - AR7
     - CI took 62 to 65 minutes on 8 cores against its 30-minute aim.
     - weakens margin (CI time)
     - Trapezoidal integration at 1 ps, staircases no longer than the
       figures need, operating points in place of idles, and each fault
       on the shortest bench that catches it
       (doc/notes/signoff-cost.md).
     - CI run of commit 84db7dd in README.md: 15.3 minutes and 72.4
       CPU-minutes on 8 cores, and 45.1 minutes on 2 cores

5. Collector limits and drive
-----------------------------

The amplifier of commit 57618cb was read again by one reviewer, who re-ran
the compress bench at the fast corners and slow_hot on the extracted core
and ran short decks. The table gives each finding with the run
or printout that covers it. The figures come from the CI run of commit
f9e827b unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR8
     - Stage 2's collector peaked at 1.636 V at fast_cold's 1-dB input and
       1.626 V at fast_hot's, 1.633 to 1.649 V over the seeds, because VD
       sat only 85 mV below VCC.
     - blocks a requirement
     - The VD resistor is a 12.5 ohm rppd, which holds its value over
       temperature, and half of the VD capacitors are undamped so that the
       driver chokes keep their 27 GHz ground (doc/notes/driver-collector-peak.md,
       doc/attempts/driver-collector-drop.md).
     - rows vce1_peak and vce2_peak at every corner and vce1_peak_mismatch
       and vce2_peak_mismatch at both fast corners: stage 2 at 1.537 V at fast_hot and 1.525 V at fast_cold, stage 1
       at 1.338 V at most, and over the seeds 1.525 to 1.545 V for stage 2 and
       1.291 to 1.348 V for stage 1, with the output collector at 1.488 to
       1.541 V
   * - AR9
     - No drive margin past the 1-dB point, and no input rating.
     - weakens margin (no row)
     - compress steps on to 4 dBm and prints the input at which the first
       collector reaches 1.6 V. The datasheet rates the least of these over
       the corners, and the current-density report of make layout is made
       at that input or at the fast corners' 1-dB input. The target of 2 dB
       above each fast corner's 1-dB input is missed after three recorded
       attempts (doc/attempts/input-rating.md).
     - compress's printout and the datasheet's input rating: -9.38 dBm, set by the output collector at fast_cold, 1.82 dB
       past its 1-dB input and 1.40 dB below fast_hot's; stage 2 reaches
       1.6 V at fast_hot at -6.36 dBm; no collector reaches 1.6 V up to 4 dBm
       at typical, slow_hot and slow_cold; make layout's worst path 0.938
       at that input
   * - AR10
     - The series switches' 55 um fingers drop 50 mV, not 20 mV, and the
       IREF pins sit about 0.11 V below the VCC pin at slow_cold.
     - weakens margin
     - Each mirror's diode connection is closed through its series switch,
       so the switch carries only base current (section 6). The switches
       are drawn at the 10 um finger of the table, and sparam prints each
       IREF pin's distance below the VCC pin, held at 0.15 V by the
       project's row iref_headroom (doc/notes/switch-finger-table.md).
     - CI run of commit 127ac14: row iref_headroom 0.159 V at slow_cold (IREF3) and 0.235 V at
       slow_hot; pd_current 0.038 uA at slow_hot and 1.230 uA at fast_hot
   * - AR11
     - vce_peak_mismatch ran its seeds at fast_hot only.
     - likely to pass a slip
     - The locked row runs its seeds at fast_hot and fast_cold.
     - vce_peak_mismatch: 1.488 to 1.501 V at fast_hot and 1.528 to 1.541 V at fast_cold
       over the 8 seeds
   * - AR12
     - Into a 2:1 VSWR load the output collector peaked at up to 1.760 V,
       and no load rating held.
     - weakens margin (no row)
     - make ruggedness reads every collector and rates the largest VSWR at
       which each stays within 1.6 V at every phase of both fast corners.
     - make ruggedness of commit 127ac14: 1.739 V on stage 3 at 2:1 (6 of
       16 phases above 1.6 V), 1.582 V at 1.2:1, so the load rating is
       1.2:1; the drivers stay within 1.568 V at 2:1
   * - AR13
     - The VCC feed to the drop resistor (0.35 ohm) and the strap to VO
       (0.17 ohm) were drawn but not simulated.
     - weakens margin
     - clevra_pa carries both as rvo, 0.516 ohm in series with the output
       choke, and make layout marks them as carried.
     - compress at slow_hot: OP1dB 4.60 dBm without them and 4.56 dBm with
       them on the design before the undamped VD capacitors (runs D2 and D1
       of doc/attempts/driver-collector-drop.md)

6. Mirror topology
------------------

The fix of AR10 changes the bias of section 4 of the plan. Each stage's
reference units have their collectors on the IREF pin, and the PMOS series
switch runs from the pin to the bias node that feeds every ballast, so it
closes the mirror's diode connection instead of carrying IREF. The cases
below were worked through on the schematic before the drawing and run on
the extracted core after it. The figures come from the CI run of commit
127ac14 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - MT1
     - The switch now sits inside the mirror's loop, between the IREF node
       with the tile's mirror on it and the bias bypass. At 2, 2 and 4
       fingers the IREF2 pin's impedance peaks at 3.05 times its
       low-frequency value (schematic, slow_cold), a lightly damped loop.
     - blocks a requirement
     - The switches are 8, 10 and 20 fingers, sized for the loop's damping
       at every corner (doc/notes/mirror-loop-peaking.md). AR14 resizes them.
     - row mirror_peaking (at most 1.2): 1.084 at most (IREF3 at fast_cold), IREF1 and IREF2 at most 1.012
   * - MT2
     - IREF headroom at slow_cold, where the VCC pin is lowest and Vbe
       highest.
     - weakens margin
     - The switch carries only base current, under 2 mV of drop.
     - row iref_headroom: 0.159 V at slow_cold (IREF3) and 0.235 V at slow_hot
   * - MT3
     - In power-down the IREF pin rises to the tile's compliance with the
       references off. Their collectors then sit at up to VCC, 1.32 V, under
       the 1.6 V of BVCEO, and the off switch leaks from the pin into the
       shunt. Its 380 um at 3.25 nA/um (mos_ff, 85 C) leak about 1.2 uA,
       against the 2 uA of the specification and the plan's 0.5 uA.
     - weakens margin
     - Not fixed. L = 0.3 um would leak a quarter as much but needs about
       twice the fingers for the same damping, and every finger is a device
       of every extracted run. The plan's target stands in signoff/pending.
     - row pd_current: 0.038 uA at slow_hot and 1.230 uA at fast_hot
   * - MT4
     - Start-up: with the bias node at ground the references are off, so
       IREF charges the IREF node until the switch feeds the bias node. No
       state holds the mirror off while PD is low.
     - none found
     - None needed.
     - row startup and sparam's operating points at every corner
   * - MT5
     - Wake-up: IREF charges the bias bypass through the switch as before,
       and the PD pin's capacitance falls with the switches' gate area, so
       the PD edge is faster.
     - none found
     - None needed.
     - row wakeup: 6.89 ns at most (slow_cold), against 10.22 ns in the CI run of commit f9e827b; the PD pin table of the datasheet
   * - MT6
     - The planted NMOS series switch of stage 3 must still stop the output
       stage's bias.
     - likely to pass a slip
     - The NMOS stays off while PD is low, so the references' diode
       connection stays open.
     - fault stage3_series_switch_nmos, caught by function_typical: burst gain -4.51 dB at typical


7. Reference interface and joint ratings
----------------------------------------

The amplifier of commit 572420e was read by one reviewer, who reran the
mirror bench at four corners and ran seven short decks of its own on the
extracted core, each with the sign-off run's header, cells and fixture and
only the stimulus changed. The findings below were worked on the extracted
core. Unless a row names another run, the figures of the last column come
from `signoff run signoff/clevra.toml` of commit 57d7f53 on the extracted core. AR14 resizes the switches and bypasses of MT1, and changes the
power-down current of MT3 and the wake-up of MT5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR14
     - mirror_peaking held each pin within 1.2 of its 10 MHz value, with
       only the fixture's mirrors, whose drains put 1.35 and 2.7 pF on the
       pins. A 50 fF source peaked IREF1 at 1.60, and the 10 MHz value sits
       above the mid-band plateau, so the ratio read low.
     - misleads a reader; weakens margin
     - The mirror bench drives every pin from the fixture's mirrors and from
       the least capacitive kit mirror with 0.15 V of compliance
       (tables/source_mos.md), against the minimum over 10 MHz to 1 GHz. Each
       switch's resistance is held near its pin's 1/gm (9, 9 and 17 fingers)
       and the bypasses of stages 1 and 3 are 22 and 30 pF
       (doc/notes/mirror-source-range.md). The datasheet states the range of
       source capacitance.
     - row mirror_peaking, the worse of both sources: at most 1.179 with the fixture's mirrors (IREF3, fast_cold) and 1.165 with the small source (slow_hot), against 1.43 to 1.65 and 1.24 to 1.51 on the drawing of commit c6bf5a2 (doc/notes/mirror-source-range.md)
   * - AR15
     - The load rating was taken at each fast corner's own 1-dB drive and the
       input rating at 50 ohm, so a tile inside both could exceed 1.6 V
       (C3 1.662 V into 1.2:1 at fast_cold and the rated input).
     - misleads a reader
     - One table of VSWR and input: for each of 1:1, 1.2:1, 1.5:1 and 2:1,
       the largest input at which every collector holds 1.6 V at every phase
       at both fast corners, from staircases that bracket the crossing.
     - make ruggedness of commit 57d7f53 (datasheet section 3.1): crossings of -9.30, -10.79, -12.29 and -13.85 dBm at 1:1, 1.2:1, 1.5:1 and 2:1, each set by C3 at fast_cold, rated at -9.5, -10.9, -12.4 and -14.0 dBm; the 2:1 target at the 1-dB drive is missed (signoff/pending)
   * - AR16
     - At the enable the fixture's mirrors, which run in power-down with the
       pins at VCC, share their charge into the bias nodes while the drive
       is on. No bench read the collectors across the enable.
     - weakens margin
     - The enable bench drives the stated input rating from the
       powered-down operating point at both fast corners and reads every
       collector until it settles. Stage 1 wakes last, so that no driver
       swings into an unbiased load (doc/notes/enable-wake-order.md). The
       rating is stated 0.1 dB below the crossing, rounded down to 0.1 dB.
     - row enable_peak: 1.5955 V at fast_cold (C3, 0.78 mV above its settled value) and 1.4825 V at fast_hot at the stated -9.5 dBm; 1.678 V on C2 before stage 1 was made to wake last (doc/notes/enable-wake-order.md)
   * - AR17
     - Nothing limited IREF against VCC in power-down, and the datasheet did
       not say whether the references may run there.
     - misleads a reader
     - The datasheet rates the pins in power-down at VCC + 0.02 V and asks
       for VCC first or references that follow it, and states that the
       references may run in power-down or be gated by PD. Most of a raised
       pin's current is the off switch's channel in weak inversion, not its
       junction.
     - rows iref_overvoltage (1 uA at 0.022 V above VCC on IREF3 and 0.046 V on IREF1 and IREF2, from 550 and 291 nA at VCC, at fast_hot) and wakeup_gated (22.0 ns at slow_cold, against 15.7 ns with the references running)

8. Ratings and the test fixture
-------------------------------

The amplifier of commit 22c6995 was read by one reviewer, who had the
complete output of its clean-clone CI run and ran short decks of its own on
the CI's extracted netlists, with only the stimulus or control block
changed. Every locked row passed as defined, and each finding concerns what
the datasheet states. Unless a row names another run, the figures of the
last column come from the CI run of commit c611a3e on a clean clone, on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR18
     - The input ratings were taken from the nominal part only. In the CI's
       own compress runs at fast_cold the first collector reached 1.6 V at
       -9.75, -9.78, -9.52 and -9.66 dBm on seeds 1, 2, 5 and 7 against the
       rated -9.5 dBm, and the enable deck on seed 2 gave C2 1.6156 V.
     - misstates a rating
     - Every rating is the least crossing over the nominal run and the 8
       seeds of both fast corners, less its allowance. `make ruggedness`
       runs each VSWR row over the 8 seeds at its worst corner and phase and
       the phases either side. The enable bench runs over the 8 seeds at
       fast_cold (row enable_peak_mismatch).
     - compress over the 8 seeds of both fast corners and enable_peak_mismatch: the least crossing is C3 at fast_cold on seed 2, -10.13 dBm against -9.65 dBm nominal, and the rating is -10.7 dBm (datasheet section 3.1); make ruggedness runs every VSWR row over the seeds (datasheet section 11)
   * - AR19
     - A burst that started into the enabled and settled amplifier with the
       burst bench's 0.1 ns edge took C2 to 1.6161 V at fast_cold and
       -9.5 dBm, 25 mV above its settled value, because the VD and VO drops
       follow the DC current, which lags the envelope. PD raised under the
       same drive lifted C2 to 1.5984 V.
     - misstates a rating
     - The enable bench gains the burst onset with a 0.1 ns edge into the
       settled amplifier and the PD command under the rated drive, at both
       fast corners, and enable_peak holds the worst of its three runs. The
       rating is the largest input at which every collector stays within
       1.6 V less its allowance in compress and in all three runs, on every
       seed.
     - rows enable_peak and enable_peak_mismatch: at -10.7 dBm the burst onset sets the worst collector of every run, C2 1.5731 V at fast_cold nominal and 1.5921 V on seed 2, 20 mV above its settled peak; at -10.6 dBm seed 2 reaches 1.5968 V, above 1.6 V less the allowance
   * - AR20
     - The corners put the supply behind the grid's 0.2 ohm, so the VCC pin
       sat at 1.309 V at the fast corners and 1.070 V at the slow ones. With
       the pin at 1.32 V, fast_cold at -9.5 dBm settled at C3 1.6121 V.
     - misstates a rating
     - The fixture's regulator holds the pin's DC level at the corner's
       supply, with the grid's 0.5 nH and 0.2 ohm kept for every transient
       (benches/tile.sp), and every bench prints the pin and fails when it
       lies more than 1 mV off (doc/notes/fixture-as-rated.md). The
       datasheet states the regulation (section 4.2).
     - every bench's fixture_vcc_v: within 0.06 mV of the corner's supply at every corner and seed; every row rerun (doc/notes/fixture-before-after.md), the output collector at fast_cold 1.529 to 1.542 V
   * - AR21
     - The fixture's PMOS mirrors delivered 8.2 % less than the rated
       current at slow_cold, 4.4 % at slow_hot and 2.7 % at typical. At the
       rated current iref_headroom fell to 0.154 V and the quiescent power
       rose to 55.42 mW at typical, 57.61 mW on seed 8.
     - misstates the datasheet
     - Each mirror is trimmed to its rated current at the pin's own voltage
       and keeps its own output device (benches/references.sp), and every
       bench prints the three pin currents and fails beyond 1 %.
     - every bench's fixture_iref1_ma to fixture_iref3_ma: within 0.35 % of the rated current; iref_headroom 0.164 V at slow_cold, quiescent power 56.02 mW at typical and 58.07 mW on seed 8 (the plan's 57 mW target is missed, signoff/pending)
   * - AR22
     - Trap at 1 ps read the collector peaks within about 3 mV of 0.25 ps,
       unchecked, and the rating's allowance was a fixed 0.1 dB.
     - minor
     - The transient-step note gives every collector peak at 1 ps against
       0.25 ps, and the rating's allowance is the measured step error, the
       staircase's thermal lag against a held drive and the regulator's
       restoring of the pin under a held drive, turned into dB by the
       crossing collector's slope (`make allowance`).
     - make allowance of commit 3d815d5 (doc/notes/transient-step.md): step error at most 1.90 mV (C2 at fast_hot), thermal lag at most 1.55 mV (C2 at fast_cold), slope 39.0 to 40.2 mV/dB at the crossings

The reviewer found sound the staircase's thermal lag at fast_cold, a 1 ns PD
pulse under drive, the power-down current from the powered-down operating
point, the wake-up's 80 ns tail, the current-density report and the CPU
time. With the trimmed fixture the operating points fell from about 3000
Newton iterations to about 200, because the direct solve that never
converged is skipped (doc/notes/operating-point-newton.md).

9. Power-combined variant
-------------------------

The plan of clevra_pc (architecture, section 9) was read twice before any
design work. The first reading found V1 to V5 against the base amplifier of
commit 572420e, and the second found W1 and W2 against the as-built
clevra_pa of commit 22c6995. The variant was then built to the corrected
plan as a schematic with estimated wire loads (section 5 of the README).
Unless a row names another run, the figures of the last column come from
the clean-clone CI run of commit a961e5a, on that schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Stage 1 kept at 6 units would deliver twice the power into a doubled
       stage 2 and take 0.46 to 0.92 dB of slow_hot's 1 dB, for OP1dB of
       5.6 to 6.9 dBm.
     - likely to fail a row
     - Stage 1 doubled as well (12 units on 4 references, 9 mA from
       IREF1 = 3.0 mA), with the power budgeted at 115 mW.
     - rows op1db and op1db_mismatch at slow_hot: 8.32 dBm nominal and 8.20 to 8.65 dBm over the 8 seeds; compress prints each stage's share of the 1 dB, 0.21, 0.32 and 0.48 dB at slow_hot against clevra_pa's 0.23, 0.33 and 0.47 dB of the plan
   * - V2
     - Branch lines of 33 ohm at 90 degrees give each array 14.9 ohm, which
       takes the fast_cold collector to about 1.7 V.
     - likely to fail a row
     - Each branch is clevra_pa's output line scaled for twice the far-end
       impedance, 30.4 ohm at 82 degrees.
     - rows vce3a_peak, vce3b_peak and their mismatch rows at fast_cold: arrays A and B 1.547 and 1.543 V at fast_cold nominal and at most 1.563 V over its seeds, against clevra_pa's 1.542 V and 1.554 V
   * - V3
     - The arrays' mirrors differ by about 5 % on a seed, so a balance row
       fails on most seed sets, and a shared drop lifts one array to about
       1.63 V with the other's reference off.
     - likely to fail a row
     - Each array has its own 6 ohm drop, VO and reference pin, and a row of
       its own on its peak. Riso is drawn for one array off (30 um of
       contacts at 20 mA). The balance is printed, not gated, and `make
       pc-one-reference` records IREF3B at zero and at half.
     - compress's array_balance_mv: -18.5 to 19.0 mV over the seeds of slow_hot and -1.1 to 7.1 mV over those of fast_cold over the seeds; the records of make pc-one-reference (doc/clevra_pc_one_reference.md: with IREF3B at half, array A's drop rises from 0.209 to 0.213 V and its collector 10 mV, and at zero its collector falls 59 mV)
   * - V4
     - In the odd mode RFOUT and the shared base feed are virtual grounds,
       so mu and every figure at RFOUT are blind to it, and a start-up row
       that reads RFOUT cannot catch Riso open.
     - blocks a requirement
     - The startup bench releases C3A and C3B 20 mV apart from the biased
       operating point and holds the odd mode's ring above 20 GHz 0.3 ns
       later (row odd_ring, at most 0.06 mV). The planted fault draws Riso
       open.
     - row odd_ring: 0.026 mV at typical and 0.027 mV at fast_hot, 0.025 to 0.027 mV at the five corners (doc/clevra_pc_corners.md); the fault tests/faults/pc_riso_open.patch fails odd_ring in the CI run (0.145 to 0.256 mV at the five corners on the wire loads of the first cut), while sparam at typical moved by less than 0.03 dB and osc_vpp_mv by less than 0.1 nV
   * - V5
     - The variant's runs at about twice clevra_pa's cost would not fit
       beside clevra_pa in a CI run of 120 minutes on 2 cores.
     - blocks a requirement
     - Each row runs at typical and at the corners where it is worst, one
       compress run a corner and seed serves every figure, and the cost was
       measured on the variant's own netlist before its corners were
       chosen.
     - the CI run of commit a961e5a (README section 6): 191.0 CPU-minutes for both macros, about 78 of them clevra_pc's
   * - W1
     - With the branches meeting at OUTJ and Riso joining the collectors,
       the two arrays share one DC path, and with IREF3B at zero array A
       rises 77 to 113 mV, to about 1.63 V at fast_cold.
     - weakens margin
     - A DC block in each branch at its far end (0.87 pF) and one in series
       with Riso (2 pF), so that each array's only DC path is its own choke
       and drop.
     - make pc-one-reference at fast_cold: array A's drop moves from 0.209 V to 0.213 V with IREF3B at half and to 0.220 V with it at zero, and its settled collector by +10 and -59 mV, against the 50 and 77 to 113 mV of the tied collectors (doc/clevra_pc_one_reference.md)
   * - W2
     - The planned run set did not fit within 200 CPU-minutes beside
       clevra_pa, and the collector rows needed the fast_hot seeds as well.
     - blocks a requirement
     - The 200 CPU-minutes are split from measured runs. The fast_hot seeds
       are left out with the reason in each row, because nominal compress
       put every array and C2 lower there than at fast_cold.
     - the CI run of commit a961e5a: 191.0 CPU-minutes within the 200, with the fast_hot seeds left out by the reason in each collector row

The build met five failures that the plan did not foresee, each with its
note: the coil model's negative loss on a 5 pH winding
(doc/notes/coil-model-negative-loss.md), the drivers' slow turn-off behind
their doubled bypasses (doc/notes/pc-turn-off-order.md), operating points
that take up to 20 s each (doc/notes/pc-operating-point.md), a tile mirror
sized by an expression that stopped clevra_pa's modes run at fast_hot
(doc/notes/fixture-mirror-expression.md), and unchosen instances that
shifted clevra_pa's mismatch draws (doc/notes/mismatch-draws-and-if-blocks.md). The
floorplan also showed that the series coils of both macros are shorter than
the spans between their pins (doc/notes/pc-floorplan-wire-loads.md), which
stays open in signoff/pending until the cores are drawn. The mirror bench on
clevra_pc's four pins peaked at 1.232 at typical and 1.239 at slow_hot, above
clevra_pa's 1.2. Each driver's loop has since taken a wide switch and an
rppd, which holds the drivers' pins within 1.180, while the output arrays'
pins peak at 1.2056 at fast_hot, which stays open (doc/notes/pc-mirror-damping.md).

10. Review of the external network and the keyed carrier
--------------------------------------------------------

The work of commit e5bf055 was read by one reviewer, who had its clean-clone
CI run and checked the external coils and lines against the drawn core's pin
shapes with copies of spice/clevra_pa.sp in which only the coils changed,
in the review of the variant, the rated fixture and the external network. The core was then drawn again with each
element's pins side by side, the routes carried and the networks retuned.
Unless a row names another run, the figures of the last column come from
the clean-clone CI run of commit 55bbe04 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR23
     - Each series coil joined pins that it could not span: Ls1 (40 pH)
       joined C1 and M1 84.6 um apart, and Ls2 (10 pH) C2 and M2 117.6 um
       apart, routes of 43 to 61 pH and 59 to 92 pH.
     - blocks a requirement
     - The C1 and C2 buses run past their ends to ports beside M1 and M2,
       2 um apart, and the stage 2 base feed is fed from its left end
       (M1 48.0 pH, 0.316 ohm). layout/routes.py reads every element's pins
       from the GDS, prints its least route, and `make layout` fails where
       an element is smaller than its route or names a missing pin. Each
       coil is carried as its winding plus its route (llc1 to lls2 in
       spice/clevra_pa.sp).
     - the route report of `make layout` (datasheet section 9: Ls1 and Ls2
       2.0 um, 0.27 pH, against 40 and 10 pH) and tests/test_routes.py
       (a known span, a route round a corner, the nearer way round, a part
       below its route and a missing pin, which fail, and the deck's route
       parameters held to the printout); every row of
       signoff/clevra.toml on the extracted core with the routes carried
   * - AR24
     - The driver chokes Lc1 and Lc2 joined C1 and C2 on the top edge to
       the only VD pin on the bottom edge, routes of about 570 and 670 um,
       which put the passband peak at 13.0 to 17.8 GHz.
     - blocks a requirement
     - Each driver has its own VD pin on the top edge beside its collector,
       with 5 pF of undamped cap_cmim beneath it and 5 pF damped by 3.2 ohm,
       fed from VCC through its own rppd drop (VD1 19.2 ohm, VD2 9.5 ohm),
       so no strap inside the core joins the two supplies
       (doc/notes/external-routes.md). The chokes were retuned on 27 GHz
       with the routes carried, Lc1 160 pH and Lc2 65 pH
       (doc/notes/network-retune-with-routes.md).
     - as AR23 (Lc1 and Lc2 2.0 um, 0.27 pH); the project's row s21_peak,
       27.3 GHz at typical against 25.5 to 28.5 GHz; s21_27g 18.09 dB at
       typical, 15.18 dB at slow_hot; every row of signoff/clevra.toml and
       signoff/clevra_core.toml met at every corner and seed (README
       section 3)
   * - AR25
     - A burst that ended and restarted 0.25 ns later took C2 to 1.6081 V
       at -10.7 dBm (fast_cold, seed 2), because the supply rang up when
       the current fell.
     - misstates a rating
     - The enable bench's modes run ends its burst and restarts it after
       the deck's gap, and `make burst-gap` sweeps the gap from 0.1 to 2 ns
       at both fast corners. On the redrawn core the worst gap is 0.1 ns,
       the deck's default. The rating comes from every run over the seeds
       of fast_cold: -10.3 dBm, set by the restart on seed 8. Damping the
       ring was tried on the redrawn core before the rating was set: the
       undamped 4 pF damped removes 2.1 mV and 40 pF more damped
       decoupling 8.7 mV, which needs the core to grow by a row
       (doc/attempts/input-rating.md), and neither is drawn.
     - rows enable_peak and enable_peak_mismatch with the restart run
       (enable_peak_run 4): 1.5841 V at fast_cold on seed 8; doc/burst_gap.md
       (make burst-gap at -10.3 dBm, commit 77f3ba0: C3 1.5481 V at
       fast_cold after a 0.1 ns gap, 7.5 mV above its onset); signoff sim
       enable --at drive_dbm at -10.2 dBm, which puts C3 on seed 8 at
       1.5883 V, above 1.6 V less the allowance
   * - AR26
     - clevra_pc's rating borrows clevra_pa's allowance, whose regulator
       term is half its own.
     - weakens margin
     - clevra_pc has its own allowance of 20.5 mV from `make allowance
       MACRO=pc`: a step error of 6.88 mV (C2 at fast_hot), a thermal lag
       of 5.31 mV (C3A at fast_cold) and the regulator's 0.2 ohm times the
       supply current's rise of 41.7 mA to the least compress crossing
       (8.34 mV, seed 6 of fast_cold). Its input is rated at -10.1 dBm
       from the enable bench's four mode changes, with the burst restarted
       after its own worst gap of 0.15 ns (`make burst-gap MACRO=pc`),
       nominal at both fast corners and on the 8 seeds of fast_cold. Every
       collector must stay within 1.5795 V.
     - the row enable_peak_mismatch of signoff/clevra_pc.toml at -10.1 dBm
       (signoff sim of commit 3d20b70: C3A 1.5782 V after the PD command on
       seed 6 of fast_cold, 1.5814 V at -10.0 dBm), on the schematic with
       estimated wire loads, because clevra_pc's core is not drawn
       (README section 5)
   * - AR27
     - The CI of commit e5bf055 took 82.7 minutes and 410 CPU-minutes on
       a slower machine, with the three configurations run one after
       another, each ending on a few long runs.
     - weakens margin (CI time)
     - `make check` runs the configurations side by side, clevra.toml on
       three quarters of the cores and clevra_pc.toml on the rest, with
       clevra_core.toml on one more, and every operating point bounds each
       gmin step at 100 iterations (itl2, doc/notes/op-gmin-step-limit.md).
     - the CI run of commit 55bbe04, alone on 8 cores: 22.8 minutes and
       109.6 CPU-minutes, against 61.8 minutes and 207.0 CPU-minutes of
       commit e5bf055 on this machine in the same session (README section 6)

The redraw met five failures that the plan did not foresee, each with its
note. A strap that joined the two drivers' VD capacitors inside the core
formed a loop near 9.5 GHz with a Q of about 33, which no deck carried, so
each driver got its own supply filter (doc/notes/external-routes.md). The
operating point at typical failed on the redrawn core until every gmin step
was bounded (doc/notes/op-gmin-step-limit.md). The allowance's held drive
had not settled after 21 ns, so its lag was read again from a drive held
81 ns, 7.2 mV against 5.6 mV (doc/notes/transient-step.md). The model
bench's own ngspice runs were not line-buffered, and in one CI run a gmin
stepping note split a printed figure at fast_hot
(doc/notes/model-run-line-buffering.md). clevra_pc's enable row failed
once the restart's gap fell to 0.1 ns while its bench still drove above its
stated rating (doc/notes/pc-enable-restart-gap.md).

11. Review of the redrawn core, its routes and its ratings
----------------------------------------------------------

The work of commit e5ada4c was read by one reviewer with its clean-clone CI
run, from short decks on the extracted core that changed only the stimulus,
a load or one parameter of the CI's own decks. The fixes below change the
tile's reference law, the E pins and the mirrors. Unless a row names
another run, the figures of the last column come from the clean-clone CI
run named in README section 3, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR28
     - A tile could not reach every pin that it must join. E3's right pin
       lay between C3 and VO, under Lc3's route and inside TLout's span,
       E1's left pin inside TLin's route and its right pin where Lc1's
       winding can sit, and E2's right pin where Lc2's can, while the decks
       carried each link as a 10 um strap of 3 pH. 4.6 pH more on the
       output stage's return took OP1dB at slow_hot on seed 1 to 3.98 dBm.
     - blocks a requirement
     - `make layout` checks every pin that the tile joins (E1 to E3, GND,
       VCC) against every element's route along the edge and against every
       coil's winding, taken to cover its outer size from either end of its
       pin pair, and fails on a covered pin (layout/routes.py). E1 is one
       arm right of INL, E2 three arms clear of Lc2, and E3 the left end
       strap and a centre strap beside C3 that joins both bars. Each link is
       TopMetal2 10 um out at the pin's width, carried with its return
       (le1 8.8, le2 3.1, le3 12.4 pH; doc/notes/ground-link-pins.md).
     - the pin report of `make layout` and tests/test_routes.py (a pin in a
       span and in a winding on either side fail, a clear pin's link, a
       missing pin); datasheet section 9, the links and the sensitivity of
       S21, S22 and OP1dB at slow_hot to 5 and 10 pH more on each return
       (`make return-sensitivity`); every row with the links carried
   * - AR29
     - The ratings into 1.2, 1.5 and 2:1 VSWR came from staircases alone.
       At fast_cold on seed 8 the burst restart took C3 to 1.6043 and
       1.6004 V at the 1.2:1 and 1.5:1 ratings, and every mode change lay
       above 1.6 V less the allowance.
     - misstates a rating
     - `make ruggedness` runs the enable bench's four mode changes into
       each VSWR at its worst phase over the nominal parts of both fast
       corners and the 8 seeds of fast_cold, and into the phases either side
       on the seeds within 5 mV of the worst, and rates each VSWR as the
       largest 0.1 dB step at which every run holds within 1.6 V less its
       allowance, with the step above shown to fail
       (doc/notes/vswr-mode-changes.md).
     - `make ruggedness` (datasheet sections 3.1 and 11) and
       tests/test_ruggedness.py
   * - AR30
     - No single drive served every part. At the 50 ohm rating of
       -10.3 dBm slow_hot delivered 3.61 to 3.84 dBm on seeds 1, 5 and 6,
       and the window between the least drive that gives 4 dBm on every
       part and the rating was about -0.5 dB. A reference current constant
       over temperature gave 3.3 to 3.6 dB of the 5.3 dB gain spread.
     - blocks a requirement
     - The tile's references rise in proportion to absolute temperature
       from their rating at 27 C (benches/references.sp), and every bench
       holds each pin to that law. The rating lives in benches/rating.sp,
       which compress and enable read, and compress prints the output at
       the rating and the window. The mirrors were re-sized for the new law
       with an rppd in each loop (doc/notes/mirror-reference-law.md).
       clevra_pa is rated at -10.0 dBm (doc/notes/drive-window.md,
       doc/attempts/drive-window.md).
     - the project's rows pout_rating, pout_rating_mismatch, drive_window
       and drive_window_mismatch (4 dBm and 1 dB at every corner and over
       the 8 seeds of slow_hot), enable_peak_mismatch at the rating, and
       tests/test_compress.py and tests/test_fixture.py

The work met four failures, each with its note. The mirrors peaked above
1.2 at three corners once the references' 1/gm no longer rose with
temperature, and the first re-size with wider switches broke the IREF3
overvoltage rating, so stage 3's switch is at L = 0.2 um
(doc/notes/mirror-reference-law.md). Two operating points at fast_hot failed
at the gmin step bound of 100 and converge at 200
(doc/notes/op-gmin-step-limit.md). The stage 3 emitter offset at slow_hot
grew to 0.505 mV with the unit current (doc/notes/stage3-offset-ptat-current.md),
and a mode change into 1.2:1 stalled once after the PD command until gmin
was raised (doc/notes/mode-change-timestep.md).


12. Review of the reference law, the drive window and the sign-off's cost
-------------------------------------------------------------------------

The work of commits e5ada4c to 1737ab4 was read by one reviewer with its
clean-clone CI run, from `signoff sim` runs of the CI's own benches over
seeds and on copies of a netlist with one named change. The review also
found faults in clevra_pc (AR32, AR34), which belong to its drawing and are
not repaired here. Unless a row names another run, the figures of the last
column come from the clean-clone CI run named in README section 3, on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR31
     - mirror_peaking held on the nominal parts only, with 0.002 of margin.
       Over 8 seeds 5 exceeded 1.2 at fast_hot (IREF3 at 1.2180 at most)
       and 6 at slow_cold (IREF1 at 1.2597 on seed 1), each at 10 MHz.
     - likely to fail a row
     - Each series switch's NWell is tied to its source, so that its body
       effect no longer grows from slow_cold to fast_hot, and the loop
       rppds are re-centred to 16.7, 16.7 and 15.4 ohm
       (doc/notes/mirror-seed-spread.md). IREF3 keeps 0.035 and 0.046 of
       margin nominal at fast_hot and slow_cold, not the plan's 0.05,
       after six recorded attempts (doc/attempts/mirror-seeds.md,
       signoff/pending). iref_overvoltage rises to 0.026 V.
     - the project's row mirror_peaking_mismatch (8 seeds at fast_hot and
       slow_cold, 1.1923 at most), mirror_peaking, iref_overvoltage,
       pd_current and iref_headroom
   * - AR33
     - OP1dB over mismatch was judged at slow_hot only, while slow_cold,
       which carries 0.84 times its reference current, holds the least
       nominal OP1dB: 4.925 to 5.613 dBm over its seeds.
     - weakens margin
     - The locked file runs op1db_mismatch at slow_hot and slow_cold.
     - op1db_mismatch (16 seeds, 4.99 dBm at least, slow_cold seed 2)
   * - AR35
     - E1's link could not be drawn as carried. The pin rule passed E1 and
       E2's right shape 0.7 um from a winding's reach, under TopMetal2's
       2.0 um space, and a ground 10 um out from E1 lay in a 13.7 um
       channel beside Lc1's winding, whose drawable link is about 21 pH
       against the 2.6 pH carried.
     - weakens margin
     - The pin rule keeps the kit's TopMetal2 minimum space from every
       element's pins, route and winding reach, and E1's and E2's arms stop
       2.0 um clear of the windings. Each E link runs through the channel
       that the elements leave, at its width, until it passes the deeper
       side by the minimum space: E1's is 43.1 by 9.7 um, 21.66 pH, and le1
       is 28.1 pH (doc/notes/ground-link-routes.md). S21 falls by 0.18 to
       0.38 dB and OP1dB by 0.01 to 0.26 dB over the corners.
     - the route report of `make layout` and tests/test_routes.py; every
       row with the link carried; datasheet section 9
   * - AR36
     - The sign-off had spent its cost budget with clevra_pc still a
       schematic: 30.6 minutes and 196.8 CPU-minutes on 8 cores for the CI
       of commit 1737ab4, against 25.3 and 120.1 for commit e5ada4c.
     - blocks the next drawn block
     - clevra.toml simulates its own netlist of the extraction, with each
       switch's fingers as one device (layout/fingers.py). The bias bypass
       fault is caught by the function row's five bursts in place of five
       80 ns wake-ups. The wake-up and turn-off runs, clevra_pc's modes run
       at its fast corners, and compress at the slow corners and fast_cold
       end after their own figures, and clevra_core.toml takes
       clevra.toml's solver options (doc/notes/signoff-cost-budget.md).
     - the CPU and wall time of each configuration in README section 6,
       printed by `make check`: 19.7 minutes and 136.4 CPU-minutes for the
       CI of commit bb21612, 6.4 CPU-minutes over the plan's 130, and
       18.2 minutes and 126.5 CPU-minutes for the CI of commit 0f26fdb in a
       later session, within the plan's 20 minutes and 130 CPU-minutes

The work met five failures, each with its note. The enable bench at typical
and at the slow corners ended before the first driver settled after the PD
command, so `make` printed no value for it
(doc/notes/enable-typical-settle.md). The bias bypass fault held to
wakeup_gated gave that row no value, which signoff does not count as a
catch (doc/notes/bypass-fault-catch.md). A turn-off run cut to 10 ns left
clevra_pc's wakeup at slow_cold with no value
(doc/notes/turn-off-run-length.md). A ruggedness staircase at fast_hot into
1.5:1 stalled with the raised gmin as well
(doc/notes/mode-change-timestep.md). The mirror loops could not be centred
for the seeds by their rppds alone while the switches' wells sat at VCC
(doc/notes/mirror-seed-spread.md). clevra_pc's compress seed that stopped on
a timestep at slow_hot no longer meets that drive
(doc/notes/pc-transient-step.md).

13. Review of the mirror pins, the ratings at 3 sigma and the E1 link
--------------------------------------------------------------------

The work of commits 1737ab4 to c2008c7 was read by one reviewer with its
clean-clone CI run and further draws of seeds (the plan's design review,
section 11). Its runs are `signoff sim` of the CI's own benches over more
seeds or at other corners, and copies of the enable bench with its load
changed. The fixes below were run on the extracted core of the commit that
each names, and the records of `make sigma` are doc/three_sigma.md and
doc/clevra_pc_three_sigma.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR37
     - mirror_peaking_mismatch holds on its own 8 seeds only. Another draw
       put IREF3 at 1.2160 at fast_hot, and over 16 samples a part 3 sigma
       out reached about 1.235.
     - likely to fail a row
     - Not fixed in the drawing. Over 32 seeds at fast_hot, slow_cold and
       slow_hot every pin's spread was measured (signoff sim mirror
       --samples 32 of commit c2008c7): at slow_cold each pin spreads by
       about 0.036, and IREF3 reaches 1.2717 at 3 sigma. The spread is the
       references' own area mismatch acting on their emitter resistance
       (doc/notes/mirror-three-sigma.md), so the loop's resistance cannot
       remove it. Five attempts on the loop and the bypass moved the means
       only. Twice the references, each with a 2.45 um rppd in its emitter,
       keeps the mirror ratio and holds every pin within 1.1763 at 3 sigma
       on copies of the extracted netlist (doc/attempts/mirror-seeds.md,
       attempt 11), and is the design to draw. The target stays open as
       mirror_sigma_target, beside mirror_margin_target.
     - `make sigma` (doc/three_sigma.md); the 8-seed row
       mirror_peaking_mismatch and mirror_peaking, unchanged in CI
   * - AR38
     - clevra_pc's drivers keep their switch wells at VCC, and no row of
       clevra_pc.toml runs the mirror bench over seeds. Seed 7's operating
       point at fast_hot stopped on a timestep.
     - blocks a row of clevra_pc
     - The drivers' switches take clevra_pa's well tie and their loop
       rppds are re-centred. The mirror bench runs the open set of sources
       at 1 % of their current rather than off, because with none their
       nodes hung on leakage and gmin stepping failed on some seeds of
       both macros (doc/notes/pc-driver-well-tie.md). The row
       mirror_peaking_mismatch of clevra_pc.toml holds 8 seeds at fast_hot
       and slow_cold.
     - clevra_pc's row mirror_peaking_mismatch; make sigma MACRO=pc
   * - AR39
     - IREF2 peaks highest at slow_hot, a corner that the seeded row did
       not run.
     - weakens margin
     - `make sigma` runs slow_hot with fast_hot and slow_cold over 32
       seeds. IREF2 reaches 1.2438 at 3 sigma there on the present
       loops, and the fix is that of AR37.
     - `make sigma` (doc/three_sigma.md)
   * - AR40
     - The VSWR ratings hold on the 8 seeds at the sweep's own phases
       only. Into 2:1 at -13.6 dBm, 236.25 degrees put C3 at 1.58817 V
       on seed 1, and about 1.609 V at 3 sigma.
     - misstates a rating
     - make ruggedness refines each VSWR's worst phase by 22.5 and 11.25
       degrees either side of the sweep's worst step, and runs its seeds
       and mode changes there, with the enable bench's own load set to
       the VSWR and phase. `make sigma` runs each VSWR's rating over 32
       seeds and lowers it by 0.1 dB steps until it holds at 3 sigma.
       On the present core neither the refined make ruggedness nor the
       VSWR rows of make sigma have run over the seeds (signoff/pending,
       vswr_sigma).
     - make ruggedness and `make sigma`, not yet run in full
   * - weak
     - E1's 43 um link runs 2 um from Lc1's winding reach, and no deck
       carried their mutual inductance (about 10 pH by the review's
       estimate). With k = +0.15 the enable bench at fast_cold stopped.
     - misstates every figure by up to 0.5 dB
     - layout/routes.py computes the mutual inductance from the drawn
       strips by Neumann's integral, -12.16 pH (k = -0.181, the winding
       wound from C1 toward E1), and spice/clevra_pa.sp carries it in
       Xlc1 by current copies, because ngspice 45 loads a K element's
       coupling into an operating point after a transient with the last
       step's coefficient (doc/notes/e1-link-coupling.md). S21 at 27 GHz
       falls by 0.52 to 0.77 dB, and the enable bench runs through on
       every seed of fast_cold.
     - every row of clevra.toml, on the carried coupling
