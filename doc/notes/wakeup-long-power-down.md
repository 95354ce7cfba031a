# Bypass fault passed a wake-up bench with a short power-down

## Seen

In the CI run of commit c398bb6 (extracted core), the planted fault that
draws the stage 2 bias bypass at 100 pF instead of 10 pF woke in 16.1 to
23.3 ns over the five corners, inside the 50 ns limit, so no row caught it.
The wakeup bench held PD for only 25 ns before the enable, while a link
idles for microseconds between bursts.

## Cause

The 2 um shunt switch cannot empty 100 pF in 25 ns. In the patched copy,
with the stage 2 bias node probed in that copy's wakeup deck (signoff sim
wakeup at typical, extracted core), VB2 fell from 862 mV to 642 mV in the
first 25 ns of power-down, to 173 mV after 100 ns, and to 0 mV within
500 ns. The short bench therefore timed a wake-up from a bias node that was
still three quarters charged. The drawn 10 pF empties mostly within the
short power-down, so the drawn core's figure moved by at most 0.8 ns with a
long one (table below).

## Fix

The wakeup bench now holds PD for 1006 ns. The tone is off from 4.5 ns to
1005 ns, 5 ns before the enable, and a TMAX of 250 ps lets the idle run in
about 4000 steps. The run ended 61 ns after the enable at first, and now
ends 100 ns after it (see the last paragraph). clevra/wakeup.py
refuses a power-down shorter than 1 us and a tone that is not at its
reference amplitude from 2 ns before the enable to the end of the record.

The drawn core gave the wake-up times below, from `signoff sim
signoff/clevra.toml wakeup --corner CORNER --samples 0 -j 1` with the bench
of commit cc2ed7d (extracted core), against the CI run of c398bb6.

| Corner | 25 ns power-down (ns) | 1 us power-down (ns) |
|---|---|---|
| typical | 7.15 | 7.19 |
| slow_hot | 8.41 | 9.11 |
| slow_cold | 9.11 | 9.93 |
| fast_hot | 5.41 | 5.41 |
| fast_cold | 6.00 | 6.00 |

With the fault applied to a copy of the tree and the core rebuilt by `make
layout`, the same bench at typical and slow_cold never reached the 1 dB
band. When the run ended, the gain was still 1.80 dB below settled at
typical and 26.8 dB below at slow_cold, with VB2 at 837 mV of 862 mV and
738 mV of 906 mV. The measurement fails on such a run. A copy of the
bench that runs on to 150 ns after the enable, on the same patched copy,
read 62.9 ns at typical and 76.3 ns at slow_cold.

The model bench fitted its wake-up time constant after the same 25 ns of
power-down, which at slow_cold would have left it 0.8 ns faster than the
wakeup row. Its wake-up now has its own deck, benches/model_wake.sp, with the
same long power-down and TMAX. The drive steps moved to benches/model.sp, a
run that starts enabled and keeps 1 ps steps, because steps left to the
truncation-error control are less accurate at 27 GHz. A copy of the compress
deck with a 250 ps TMAX put the 1-dB input at typical at -8.00 dBm against
-8.31 dBm with 1 ps steps (signoff sim compress, extracted core). The steps
are 1.25 ns long, because within the former 2 ns steps the gain moved by at
most 0.016 dB from 0.2 ns after each ramp (signoff sim model at typical,
extracted core, with the staircase still in 2 ns steps).

signoff counts a bench whose measurement fails as giving no value, which
catches no fault, so the run now goes on 100 ns past the enable and the
slow wake-up is timed. On the resized design the bypass fault woke in 51.9
to 76.3 ns over the five corners and failed the wakeup row at each, and the
drawn core woke in 5.52 to 10.30 ns (CI run of commit 0b72291, extracted
core).

The 1 us idle has since given way to a run that starts from the
powered-down operating point, which every node has reached by definition,
and the tail after the enable is 80 ns. The bypass fault wakes there in
49.4 to 71.0 ns and the drawn core's wake-up times are within one cycle of
those after the 1 us idle (doc/notes/signoff-cost.md).
