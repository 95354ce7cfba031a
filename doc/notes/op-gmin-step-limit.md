# Operating points spent their time in failed gmin steps

## Seen

In the CI run of commit e5bf055, clevra_pc's sparam run at typical took
288 s and its compress runs up to 278 s, where a sparam run of clevra_pa
took 15 s. The sparam deck is three operating points (the trim's, the
figures' and the S-parameter analysis's) and a short AC sweep, so nearly
all of it was operating point. clevra_pa's mirror run at slow_cold took
273 s, the last run of its configuration. An op-only copy of that deck (every
analysis replaced by its operating point) spent 243 s of CPU time in its ten
operating points, and one of clevra_pc's sparam deck at typical spent 48.5 s
and 45,003 Newton iterations in its first.

## Cause

With noopiter, every operating point is found by ngspice's dynamic gmin
stepping, which solves the circuit with a conductance from every node to
ground and lowers it step by step. itl2 bounds the Newton iterations of each
step, and both configurations had it at 3000. A step that does not converge
then spends all 3000 iterations before a smaller step is tried, and a step
that converges within 750 keeps the full factor of ten for the next, so a
few hard steps made the chaotic times of doc/notes/pc-operating-point.md.
With itl2 at 100 a hard step gives up after 100 iterations and the step
shrinks. The same three operating points of clevra_pc's sparam deck then
took 6496 iterations and 8.1 s in all.

itl1, which bounds the solve that ends gmin stepping at the final gmin,
stays at 3000.

## Trials

Each trial below changed only itl2 in signoff/clevra_pc.toml and ran
`signoff sim signoff/clevra_pc.toml sparam --corner typical --samples 0 -j 1`
on commit e5bf055 (schematic with estimated wire loads, one thread, beside
the CI run and other work on the machine). The table gives the CPU time of
the signoff sim and how many of the 43 figures that the run and its post
printed differ at signoff's five digits from the run at 3000.

| itl2 | CPU time (s) | Figures that differ | Largest relative difference |
|---|---|---|---|
| 3000 (as run) | 174.3 | | |
| 200 | 11.6 | 3 of 43 | 1.1e-5 |
| 100 | 10.9 | 3 of 43 | 2.5e-5 |
| 50 | 7.7 | 3 of 43 | 2.8e-5 |

Every row figure is the same in all four runs: S21 at 27 GHz 20.724 dB, the
least S21 in band 19.9844 dB, S11 -18.178 dB, S22 -10.1871 dB, mu 1.0524 and
the IREF headroom 0.333929 V. The figures that differ are bias figures in
their fifth digit: at itl2 = 100 the stage 3 emitter drops (0.71988 against
0.71989 mV, 2.2 nV apart) and the fixture's worst reference error (-0.036145
against -0.036146 %). Newton's method stops once every node has moved by less
than reltol (1e-4) of its voltage, so two paths to the same operating point
end that far apart, and these figures lie well within it.

The same deck at the other four corners, as op-only copies run by ngspice
directly, gave the CPU times below. At the hot corners every value of itl2
gave the same operating point exactly. At the cold corners the printed bias
figures moved by at most 2.7e-5 of their value (stage 3's current at
fast_cold, 27.861 against 27.862 mA at 100).

| itl2 | slow_hot (s) | slow_cold (s) | fast_hot (s) | fast_cold (s) |
|---|---|---|---|---|
| 3000 | 7.2 | 46.5 | 7.5 | 27.5 |
| 200 | 1.8 | 9.5 | 1.6 | 8.3 |
| 100 | 1.3 | 3.8 | 1.2 | 3.4 |
| 50 | 1.2 | 3.7 | 1.4 | 4.0 |

## Every deck of the CI run

Each of the 95 ngspice decks of clevra_pa's CI run (extracted core; every
bench, corner and seed, and the transistor runs of the model bench) was run
as an op-only copy at itl2 = 3000 and at 100, with every analysis replaced by
its operating point (an AC or S-parameter sweep by an op, a transient by its
first three steps). Their operating points took 1783 s of CPU time at 3000
and 339 s at 100. Every operating point converged at both, and no node of the
circuit moved by more than 20 uV, except the drains of the mirror bench's
idle sources, which hang on 1 Gohm and moved by up to 0.29 mV. Branch
currents above 1 uA agreed within 1.6e-4 of their value and the HBTs'
self-heating within 2.1 mK. On seed 2 at fast_hot (compress), dynamic gmin
stepping failed at both limits and ngspice's true gmin stepping finished it.
On seed 7 it failed at 100 only, and true gmin stepping reached the same point
as dynamic gmin stepping at 3000.

The 37 decks of clevra_pc's CI run, copied and run the same way after the
CI run had ended, took 1494 s at 3000 and 110 s at 100. Every operating point
converged at both, no node moved by more than 9 uV, branch currents agreed
within 1.7e-4 and the self-heating within 1.7 mK. On seeds 1 and 6 at
slow_hot, true gmin stepping finished what dynamic gmin stepping could not,
at both limits. The decks of the planted faults were not run so.

Whole runs at itl2 = 100 against the CI run, every printed figure compared
at five digits:

| Run | CPU time at 100 (s) | CI run (s, wall) | Figures that differ |
|---|---|---|---|
| clevra_pa sparam, typical (signoff sim) | 18.8 | 15 | 3 of 36 |
| clevra_pa mirror, slow_cold (signoff sim) | 24.4 | 273 | 0 of 47 |
| clevra_pa enable, fast_cold, seed 5 (the CI deck, ngspice and its post) | 154.6 | 368 | 9 of 54 |
| clevra_pc compress, typical (signoff sim) | 110.7 | 755 | 12 of 48 |
| clevra_pc enable, typical (signoff sim) | 190.2 | 234 | 1 of 62 |

The sparam figures that differ are bias currents and an emitter drop in
their fifth digit (6.6e-6 of their value), and the mirror_peaking row reads
1.13274 in both. On the enable seed, which is the run nearest the
enable_peak_mismatch limit, every collector peak is the same to five digits
(enable_peak_v 1.58074 V, after the burst onset). The figures that differ
are the small changes that the post checks for settling: the onset's
overshoot 19.760 against 19.754 mV, the collectors' change after the onset
0.094 against 0.116 mV and the PD overshoot 0.0206 against 0.0194 mV, which
follow the transient's own step sequence from a start a few uV away.

clevra_pc's compress run gives OP1dB and every collector peak to five digits
(10.7104 dBm, C3A 1.3416 V, C3B 1.33877 V). The figures that differ are read
where the first collector (C2) reaches 1.6 V, 12.8 dB past the 1-dB point,
between two steps of the staircase: the input there 3.9317 against 3.9296
dBm, the slope 31.909 against 31.919 mV/dB and the choke currents at it
within 1.5e-4 of their value, besides the supply and share figures in their
fifth digit. clevra_pc's enable run differs only in the fixture's reference
error (-0.036145 against -0.036146 %), and its peak reads 1.34345 V in both.

## Fix

Both signoff/clevra.toml and signoff/clevra_pc.toml set itl2 = 100. The
default of 50 was as fast, but it is the limit at which seed 4 at fast_hot
once failed (doc/notes/fast-hot-seed-op.md), so the bound keeps twice that.

Not checked at 100: the decks of `make ruggedness`, `make allowance`, `make
large-signal`, `make pc-corners` and `make pc-one-reference`, which take the
same options from their compress or enable runs. The ruggedness deck's
operating point at fast_hot once failed with itl1 and itl2 at 1000, before
noopiter was set.

## Seen again on the redrawn core

With the routes carried and the driver chokes retuned, the sparam deck's
operating point at typical failed on the extracted core of commit 002455f
at itl2 = 3000: dynamic gmin stepping stopped on a singular matrix at an
rsil's internal node, true gmin stepping and source stepping failed, and the
transient operating point stopped with "timestep too small". The same deck
converged at fast_cold and slow_hot, and at typical with any one of several
unrelated values changed (Lc2 at 80 in place of 65 or 70 pH, for example).
At itl2 = 100 it converged, with S21 of 18.82 dB at 27 GHz.

## Bound raised to 200 for the references' law

Once the tile's reference currents rose in proportion to absolute
temperature (1.193 times their rating at 85 C), two operating points failed
at itl2 = 100, each after dynamic gmin stepping, true gmin stepping, source
stepping and the transient fallback had all failed. The first was the
trim's operating point of compress on seed 5 at fast_hot (signoff sim
compress --samples 8 on the drawing of commit e5ada4c with the new
references), the second the enable bench's second operating point, after
the trim, at fast_hot nominal, at every gap of make burst-gap (the drawing
with the E pins moved). Op-only copies of both decks, with only itl2
changed, gave the results below.

| itl2 | compress, fast_hot, seed 5 | enable, fast_hot, second operating point |
|---|---|---|
| 50 | fails | fails |
| 100 | fails | fails |
| 200 | converges, by true gmin stepping | converges, by true gmin stepping |
| 3000 | converges, by true gmin stepping | converges, by true gmin stepping |
| 100, gmin 1e-11 S | converges | converges |

At 200 and 3000 the stage 3 collector of each agreed within 0.1 uV. A
larger gmin also converged, but it adds leakage to every node in
power-down.

At 200 the CI run of commit ab7d372 then failed the powered-down operating
point of the supply bench on seed 6 at typical, after dynamic and true gmin
stepping and the transient fallback. An op-only copy of that deck failed at
itl2 = 100, 150 and 200 and with gmin at 1e-11 S, and converged at 400 and
3000, with the quiescent power 54.76687 and 54.76697 mW. Both configurations
now bound each gmin step at 400 iterations. Op-only copies of all 122 decks
of that CI run's two configurations (every transient cut to 3 ps, every
AC and S-parameter sweep replaced by an operating point) were run at 400,
and every operating point converged, three of them (compress at fast_hot
on seed 1 and at slow_hot on seed 3, sparam at slow_hot on seed 3) by true
gmin stepping once dynamic gmin stepping had failed. The decks of the
planted faults were not run so.
