# Sign-off cost with the variant still a schematic

## Seen

The clean-clone CI of commit 1737ab4 took 30.6 minutes and 196.8
CPU-minutes on 8 cores, alone, against 25.3 and 120.1 for commit e5ada4c
on the same machine (design review AR36). The same CI of commit 1737ab4,
run again on this machine beside up to six ngspice runs of other work,
took 53.8 minutes and 231.6 CPU-minutes. Its run folders put the most time
in compress (29 runs of clevra.toml and 21 of clevra_pc.toml), the enable
bench (10 runs each), the bias bypass fault's five wake-ups and the five
wake-ups of the wakeup row, and clevra_core.toml's five sparam runs, which
took about 2 minutes each for their operating points.

## Cause

Every run of the extracted core simulated each drawn switch finger as its
own PSP device, 89 PMOS fingers beside the 62 HBTs, and the fingers were
about half of every transient. The bypass fault ran the wakeup row at all
five corners, 85 ns at 4 ps each. Several transients ran past the last
point that their figures read: the wake-up and turn-off runs were sized for
the bypass fault, clevra_pc's modes run was sized for its slow corners at
every corner, and compress ran its whole staircase at the slow corners,
which need only its bottom and its overdrive steps, and at fast_cold past
its first collector at 1.6 V. clevra_core.toml kept the old solver options
(itl2 of 3000 and the direct Newton solve first).

## Levers

Each lever below was tried on this machine. The savings are for one run
unless named otherwise. Before and after are `signoff sim` runs, or run
folders of `make check`, on the extracted core for clevra_pa and the
schematic for clevra_pc.

| Lever | Kept | Saving | Figures |
|---|---|---|---|
| each switch's extracted fingers as one device of the summed width, areas and perimeters, ng the finger count (layout/fingers.py, clevra_core's `extracted` key) | yes | compress at typical 46 s of ngspice against 80 s (design review AR36, 80.1 s) | S21 at typical 18.5055 dB both ways; OP1dB 7.41146 against 7.41162 dBm; wake-up at slow_cold 17.52 against 17.63 ns and turn-off 3.56 against 3.81 ns; every seed is another sample, because the kit draws its mismatch numbers in device order |
| the bias bypass fault on the function row's bursts | yes | five burst runs of about 20 s in place of five wake-ups of up to 472 s | the burst reads -11.97 dB at slow_cold with the fault |
| the same fault on wakeup_gated at slow_cold alone | no | one run | with the run 60 ns past the enable the figure has no value, which signoff does not count as a catch, and a run 160 ns past it times the fault at 85.5 ns |
| the wake-up run 60 ns past the enable (was 80) and the turn-off run 15 ns past the command (was 25) | yes | 30 of the 117 ns at 4 ps of each wakeup run | t_wake_ns and t_off_ns at slow_cold as with the longer runs (17.5185 and 3.5556 ns) |
| the turn-off run 10 ns past the command | no | | clevra_pc turns off in 9.4 ns at slow_cold and its wakeup had no value |
| clevra_pc's modes run 10 ns past the PD command at the fast corners (was 22) and 12 ns at typical | yes | 12 of 62 ns in each of its nine fast_cold runs | every peak as before (doc/notes/enable-typical-settle.md) |
| the enable run shorter at the fast corners | no | | the enable run's peak still rises by 0.7 mV from 22 to 25 ns past the enable at fast_cold |
| compress at the slow corners straight from -7.5 dBm to the overdrive steps, and at fast_cold ended after -6.5 dBm (clevra_pc -5.5 dBm) | yes | 3.75 of the 16.5 ns at 1 ps of each slow run, 3.25 ns of each fast_cold run of clevra_pa and 6.25 ns of clevra_pc's | every printed figure as before except pin_top_dbm, at slow_hot and fast_cold of both macros |
| compress begun higher at the corners whose 1-dB input is high | no | | not run: it changes the heating before each figure, which make allowance's thermal lag carries, and clevra_pc's 1-dB input at fast_cold lies 0.4 dB above its first step |
| the model bench's wake-up run shorter | no | | not run: its time constant at slow_cold is 7.6 ns, and the fit needs five of them before its settled reference |
| clevra_core.toml with clevra.toml's solver options | yes | sparam at typical 28 s against 127 s | S21 at typical 18.2312 dB, as clevra.toml's sparam |
| make check's cores split 4 and 4 between the two models configurations (was 5 and 3) | yes | wall time | none |

## Result

The clean-clone CI run of commit bb21612 took 19.7 minutes and 136.4
CPU-minutes alone on this machine's 8 cores, with signoff/clevra.toml at
65.3, signoff/clevra_pc.toml at 62.7 and signoff/clevra_core.toml at 2.4
CPU-minutes and the tests at 5.0, every row, corner, seed and fault of
commit 1737ab4 kept, and the 8 new seeds of op1db_mismatch at slow_cold and
the 16 of mirror_peaking_mismatch added. The wall time is within the 20
minutes of the budget and the CPU time 6.4 CPU-minutes over its 130, so the
budget stays open in signoff/pending. clevra_pc's enable bench (26.1
CPU-minutes over 10 runs of 50 ns at 1 ps on its 124 HBTs) and the two
compress benches (25.0 and 23.0) are most of what is left.

The clean-clone CI run of commit 0f26fdb, in a later session on a machine
of the same kind, took 18.2 minutes and 126.5 CPU-minutes alone on its 8
cores, with signoff/clevra.toml at 56.8, signoff/clevra_pc.toml at 62.2 and
signoff/clevra_core.toml at 2.0 CPU-minutes and the tests at 4.6. It keeps
every row, corner, seed and fault of commit bb21612, and adds E1's
coupling to Lc1 in clevra_pa and 16 seeded mirror runs of clevra_pc. Both
figures are within the budget, so signoff/pending no longer lists it.
Commit bb21612 was not run again on that machine, so the two runs' costs
are not compared. The figures of the run of commit 0f26fdb and of its
largest benches are in README section 6.
