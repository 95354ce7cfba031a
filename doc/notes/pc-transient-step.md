# clevra_pc's compress run on one seed at slow_hot

## Seen

In the clean-clone CI run of commit 6e9b627, op1db_mismatch of
signoff/clevra_pc.toml had no value: compress on seed 5 at slow_hot stopped
at 13.25 ns with "Timestep too small", on the HBT of the first-stage unit
Xu01. Every other seed and corner ran through. The same seed had run
through on the drivers of commit 9bf9265 (datasheet section 12.5), before
each driver's mirror loop took its wide switch and rppd.

## Cause

Not found. The run fails at the same time point with itl4 at 50 and with
gmin at 1e-11 S or rshunt at 1 Gohm, so it is no operating-point or node
conductance problem. It runs through with reltol 5e-5, with gear, with
trtol 1 and with xmu 0.45, each tried with ngspice on the CI run's own deck
of that seed.

## Fix

None yet, and op1db_mismatch of clevra_pc stays in signoff/pending. On that
seed's deck reltol 5e-5, gear and trtol 1 gave OP1dB of 9.036, 9.042 and
9.045 dBm, within 0.01 dB of each other, at 75, 71 and 109 s against about
50 s. On seed 4, which ran through at 1e-4, reltol 5e-5 moved OP1dB by
0.009 dB (8.980 to 8.989 dBm). xmu 0.45 also ran seed 5 through in 54 s,
but it damps the 27 GHz signal itself: on seed 4 it took OP1dB from 8.98 to
8.54 dBm, so it was not taken.

reltol 5e-5, set in compress's control block for clevra_pc before its
staircase, then ran all 8 seeds of slow_hot through (least OP1dB 8.83 dBm,
seed 1, signoff sim of commit 0e6482b). In the clean-clone CI run of that
commit, though, the staircase's own operating point at typical failed at
that tolerance, so the change was taken back. gear in the same place would
leave the operating point alone, at about 40 % more CPU time for each of
clevra_pc's 21 compress runs, and has been run on seed 5 only.

## Since the slow corners' shorter staircase

With the mirror loops' well tie (commit 99ac404), which clevra_pc's output
arrays take from spice/clevra_stage3.sp, the same stop moved to seed 3 at
the same time (make check of commit db9dfe3). The slow corners' staircase
now leaves its 0.5 dB steps after -4.5 dBm (clevra_pc's drive) at 11.75 ns
and goes straight to the overdrive steps, so the drive at which the stop
came, between the steps at -3 and -2.5 dBm, is no longer run at slow_hot.
`signoff sim signoff/clevra_pc.toml compress --corner slow_hot --samples 8`
on commit 43a10bb ran every seed through, with OP1dB from 8.817 dBm
(seed 1) to 9.028 dBm, and the row left signoff/pending. The cause of the
stop was not found, so a step of the same kind may stall elsewhere.
