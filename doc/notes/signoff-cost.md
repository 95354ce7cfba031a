# Sign-off too long for a 2-core machine

## Seen

The CI run of commit 127ac14 on a clean clone took 96.7 minutes of wall time
and 492 CPU-minutes on 8 cores, over three times the 150 CPU-minutes within
which a 2-core machine finishes CI in its 120 minutes. compress, supply,
wakeup, the model bench, burst and startup took nearly all of it, and the
bias bypass fault's five wake-up runs most of the rest.

## Cause

Each 27 GHz transient of the extracted core costs about 3 ms a time point,
most of it in the evaluation of the 62 HBTs and 41 MOSFETs of the core and
the fixture's 10 MOSFETs, so the cost follows the number of time points.
Much of what the benches stepped through was read by no figure:

- compress stepped 30.5 ns at 0.5 ps, 61000 points, through a staircase
  whose steps from -24 to -14 dBm and from -5 to -2 dBm no figure reads.
- supply ran 64 ns at 1 ps for two values that are operating points.
- wakeup and the model's wake-up run held PD for 1 us so that every bias
  node reached its powered-down state, and then stepped through a 100 ns
  tail at 1 ps.
- burst stepped 80 ns at 1 ps for a 3.5 ns burst, and startup 50 ns at 1 ps
  for a supply ramp and a quiet output.
- Gear integration needed the 0.5 ps steps of compress and the model's
  staircase for their gain (doc/notes/transient-step.md).

## Fix

The sign-off integrates by trap, which reads the 27 GHz gain at 1 ps within
0.02 dB of gear at 0.25 ps (doc/notes/transient-step.md). Each bench then
keeps what its figures read.

| Bench | Before | After |
|---|---|---|
| compress | -24 dBm, 3 steps to -15.5 dBm, 0.5 dB steps of 1 ns from -14 to -2 dBm, 1 and 4 dBm; 30.5 ns at 0.5 ps | -24 dBm, a 1 ns ramp to -14 dBm, 0.5 dB steps of 0.75 ns from -13.5 to -5 dBm, 1 and 4 dBm; 16.5 ns at 1 ps |
| supply | 64 ns transient at 1 ps, PD asserted at 5 ns, averages at 1 to 4 ns and 55 to 60 ns | two operating points, enabled and powered down |
| wakeup | enabled reference, 1 us power-down under a 250 ps TMAX, 100 ns after the enable at 1 ps | an enabled reference run of 4 ns, then a run from the powered-down operating point, enabled at 5 ns, 80 ns after the enable, both at a fixed 4 ps |
| burst | 25 ns power-down, enable, 50 ns to the burst, 80 ns at 1 ps | from the powered-down operating point, enable at 1 ns, the same burst 50 ns later, 55 ns with steps of up to 100 ps and a truncation error tolerance of 1 |
| startup | 50 ns at 1 ps | 50 ns with steps of up to 10 ps |
| model | staircase of 1.25 ns steps, 20.25 ns at 0.5 ps; wake-up after 1 us of power-down, 1031 ns | staircase of 0.75 ns steps, 12.25 ns at 1 ps; wake-up from the powered-down operating point, 29 ns at a fixed 4 ps |

The powered-down operating point stands for a power-down long enough for
every node to settle, which is what the 1 us idle was for. The compress
ramp lets the bias and the chokes' currents follow the drive. Two trial
staircases were run as copies of the compress deck at typical and
fast_cold (signoff sim, extracted core). In the first, with a jump from
-24 to -12 dBm and 0.5 ns steps, the step at -12 dBm read the output
choke's current 1.3 mA low and its compression 0.25 dB high at fast_cold.
In the second, with the ramp and 0.5 ns steps, OP1dB read 0.04 dB low at
typical and 0.07 dB low at fast_cold, so the steps are 0.75 ns.

The fault in the stage 2 bias bypass wakes in 49.4 to 71.0 ns and fails the
wakeup row at four corners (signoff sim wakeup on a patched copy of commit
572420e with the benches of commit 84db7dd, extracted core), so the tail
after the enable is 80 ns long.

## Figures before and after

Each table gives every figure that the bench prints, before / after, at each
corner. Before is `signoff sim signoff/clevra.toml BENCH --corner CORNER
--samples 0 -j 1` on commit 572420e, whose drawing and benches are those of
the CI run of 127ac14. After is the same command on commit 84db7dd. Both
are on the extracted core.

### compress

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| op1db_dbm | 0.05 dB | 7.467 / 7.481 | 5.043 / 5.053 | 6.233 / 6.251 | 8.677 / 8.672 | 8.760 / 8.773 |
| vce_peak_v | 2 mV | 1.328 / 1.328 | 1.112 / 1.112 | 1.173 / 1.173 | 1.492 / 1.491 | 1.530 / 1.529 |
| pae_pct | 0.1 % | 8.579 / 8.620 | 5.959 / 5.979 | 8.047 / 8.088 | 9.184 / 9.201 | 9.765 / 9.812 |
| pin1db_dbm | 0.05 dB | -9.860 / -9.854 | -8.938 / -8.939 | -10.86 / -10.85 | -8.034 / -8.046 | -11.25 / -11.24 |
| gain_ss_db | 0.05 dB | 18.33 / 18.34 | 14.98 / 14.99 | 18.09 / 18.10 | 17.71 / 17.72 | 21.01 / 21.02 |
| vce1_peak_v | 2 mV | 1.181 / 1.181 | 1.047 / 1.048 | 1.043 / 1.043 | 1.336 / 1.336 | 1.301 / 1.302 |
| vce2_peak_v | 2 mV | 1.349 / 1.350 | 1.155 / 1.155 | 1.181 / 1.183 | 1.534 / 1.535 | 1.523 / 1.524 |
| c1_amp_v | 1 % | 0.1985 / 0.1988 | 0.1831 / 0.1832 | 0.1685 / 0.1688 | 0.2480 / 0.2479 | 0.1963 / 0.1967 |
| c2_amp_v | 1 % | 0.3646 / 0.3653 | 0.2901 / 0.2904 | 0.3065 / 0.3071 | 0.4425 / 0.4423 | 0.4099 / 0.4106 |
| icunit_peak_ma | 1 % | 1.933 / 1.936 | 1.560 / 1.561 | 1.688 / 1.690 | 2.206 / 2.205 | 2.198 / 2.202 |
| ilc1_1db_ma | 1 % | 4.868 / 4.864 | 4.692 / 4.689 | 4.421 / 4.417 | 5.351 / 5.342 | 5.000 / 4.993 |
| ilc2_1db_ma | 1 % | 10.82 / 10.82 | 9.770 / 9.769 | 9.487 / 9.489 | 12.55 / 12.53 | 11.76 / 11.75 |
| ilc3_1db_ma | 1 % | 32.08 / 32.09 | 27.86 / 27.86 | 28.37 / 28.39 | 36.02 / 36.00 | 35.39 / 35.41 |
| vce_limit_found | exact | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 1 | 1 / 1 |
| pin_top_dbm | exact | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 |
| top_past_db | 0.05 dB | 13.86 / 13.85 | 12.94 / 12.94 | 14.86 / 14.85 | - / - | - / - |
| pin_vce_limit_dbm | 0.05 dB | - / - | - / - | - / - | -6.363 / -6.393 | -9.396 / -9.389 |
| vce_limit_stage | exact | - / - | - / - | - / - | 2 / 2 | 3 / 2 |
| vce_limit_past_db | 0.05 dB | - / - | - / - | - / - | 1.671 / 1.653 | 1.856 / 1.855 |
| ilc1_limit_ma | 1 % | - / - | - / - | - / - | 5.641 / 5.627 | 5.180 / 5.172 |
| ilc2_limit_ma | 1 % | - / - | - / - | - / - | 13.80 / 13.77 | 12.96 / 12.95 |
| ilc3_limit_ma | 1 % | - / - | - / - | - / - | 39.58 / 39.51 | 39.69 / 39.72 |

Every figure holds its tolerance except the stage of the first collector at
1.6 V at fast_cold. There the output collector and stage 2 reach 1.6 V
within 0.03 dB of drive of each other, at -9.396 and -9.373 dBm before and at
-9.365 and -9.389 dBm after, so the order of the two turns over while the
first crossing, the input rating, moves by 0.007 dB. The datasheet's rating
table names the first collector, so it gives C2 at fast_cold where it gave
C3.

### supply

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| p_q_mw | 1 % | 54.05 / 54.05 | 46.42 / 46.42 | 44.97 / 44.97 | 62.84 / 62.84 | 62.21 / 62.21 |
| i_pd_ua | 1 % | 0.0126 / 0.0131 | 0.0382 / 0.0193 | 0.0103 / 0.00023 | 1.230 / 1.231 | 0.0136 / 0.0141 |
| pd_high_v | 2 mV | 1.199 / 1.199 | 1.079 / 1.079 | 1.079 / 1.079 | 1.319 / 1.319 | 1.319 / 1.319 |

The power-down current of the transient was read 50 ns after PD, while the
bias and bypass nodes still settled. A copy of the old deck that holds PD
for 1 us and averages from 1001 to 1006 ns read, at every corner, what the
operating point reads to within 0.2 % (0.013141, 0.019255, 0.000229,
1.2313 and 0.014104 uA in the order of the table). The operating point is
therefore the settled figure, and the transient's was off by the nodes'
remaining charge, high at the slow corners and low at the others. At
fast_hot, where the pd_current row is nearest its limit, the two agree
within 0.07 %.

### wakeup

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| t_wake_ns | 0.2 ns | 5.296 / 5.296 | 6.037 / 6 | 6.889 / 6.889 | 3.926 / 3.926 | 4.593 / 4.556 |
| gain_settled_db | 0.05 dB | 18.09 / 17.83 | 14.70 / 14.35 | 17.84 / 17.47 | 17.51 / 17.36 | 20.85 / 20.67 |

The wake-up times move by one cycle at most. The settled gain is the
bench's own reference, read at its 4 ps step, whose gain error is common to
the reference and the wake-up and leaves the wake-up time where it was. No
row or table reads it; the gain figures of the specification come from
sparam, compress and burst.

### burst

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| gain_db | 0.05 dB | 18.20 / 18.37 | 14.85 / 15.05 | 17.93 / 18.13 | 17.62 / 17.77 | 20.88 / 21.02 |

The burst gain rises by 0.14 to 0.20 dB, because gear at the old 1 ps step
read it low, as doc/notes/transient-step.md records. The new bench with
gear at a fixed 0.25 ps reads 18.38 dB at typical (signoff sim burst with
`option method=gear` and `tran 0.25p 55n 0 0.25p` in a copy of the deck),
against 18.37 dB after and 18.20 dB before.

### startup

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| osc_vpp_mv | 0.01 mV | 0.0008 / 0.000799 | 6.52e-05 / 6.52e-05 | 0.000311 / 0.00031 | 0.00211 / 0.00211 | 0.00201 / 0.00201 |
| vcc_end_v | 2 mV | 1.190 / 1.190 | 1.070 / 1.070 | 1.070 / 1.070 | 1.309 / 1.309 | 1.309 / 1.309 |

### model

| Figure | Tolerance | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| gain_error_db | 0.05 dB | 0.0556 / 0.0564 | 0.01 / 0.00951 | 0.0781 / 0.0786 | 0.0164 / 0.0167 | 0.1129 / 0.1135 |
| gain_ss_db | 0.05 dB | 18.36 / 18.37 | 15.00 / 15.02 | 18.13 / 18.14 | 17.73 / 17.75 | 21.05 / 21.07 |
| pin1db_dbm | 0.05 dB | -10.04 / -10.05 | -9.071 / -9.092 | -11.06 / -11.07 | -8.206 / -8.191 | -11.49 / -11.47 |
| checked_steps | exact | 4 / 4 | 5 / 5 | 4 / 4 | 5 / 5 | 4 / 4 |
| pd_delay_ns | 0.2 ns | 0.1821 / 0.1821 | 0.2712 / 0.2712 | 0.2666 / 0.2666 | 0.1411 / 0.1411 | 0.1314 / 0.1314 |
| pd_fall_ns | 0.2 ns | 0.2596 / 0.2596 | 0.4008 / 0.4008 | 0.3729 / 0.3729 | 0.2102 / 0.2102 | 0.1822 / 0.1822 |
| wake_1db_ns | 0.2 ns | 5.296 / 5.296 | 6.037 / 6.037 | 6.889 / 6.889 | 3.926 / 3.926 | 4.593 / 4.556 |
| model_wake_1db_ns | 0.2 ns | 5.333 / 5.333 | 6.074 / 6.074 | 6.926 / 6.926 | 3.926 / 3.926 | 4.593 / 4.556 |
| model_gain_db | 0.05 dB | 18.30 / 18.32 | 15.00 / 15.01 | 18.05 / 18.07 | 17.72 / 17.73 | 20.96 / 20.97 |
| model_psat_dbm | 0.05 dB | 10.51 / 10.49 | 9.056 / 9.084 | 8.748 / 8.743 | 13.04 / 12.99 | 11.65 / 11.61 |
| model_smoothness | 2 % | 1.364 / 1.373 | 1.167 / 1.164 | 1.515 / 1.518 | 1.114 / 1.123 | 1.477 / 1.496 |
| model_tau_ns | 0.2 ns | 2.305 / 2.305 | 2.599 / 2.599 | 2.985 / 2.985 | 1.706 / 1.706 | 2.011 / 1.994 |
| model_cpd_pf | 1 % | 0.4511 / 0.4512 | 0.4541 / 0.4541 | 0.4826 / 0.4826 | 0.4216 / 0.4216 | 0.4486 / 0.4486 |
| model_iq_ma | 1 % | 39.66 / 39.67 | 37.69 / 37.68 | 36.57 / 36.57 | 42.06 / 42.07 | 41.70 / 41.71 |

## Rows against the CI run before

The CI run of commit 84db7dd gives every row of the specification within
the tolerances above of the CI run of commit 127ac14, at every corner and
over the seeds, except two. The function rows read 0.14 to 0.20 dB more
burst gain, as the burst table shows, and pd_current at slow_hot reads the
settled 0.019 uA in place of 0.038 uA, as the supply table shows. At
fast_hot, where pd_current is nearest its limit, it reads 1.231 against
1.230 uA. OP1dB moves by 0.018 dB at most (slow_cold), the output collector
peak by 1 mV, the wake-up by one cycle, and OP1dB over the slow_hot seeds
from 4.749 to 4.758 dBm at its least. The S-parameter, quiescent and mirror
rows, whose benches did not change, read the same.

## Run time

User time of each run above, averaged over the five corners, on a machine
running up to eight such runs at once.

| Bench | Before (s) | After (s) |
|---|---|---|
| compress | 231 | 85 |
| wakeup | 386 | 98 |
| supply | 186 | 19 |
| burst | 216 | 40 |
| model | 220 | 108 |
| startup | 113 | 27 |

The bypass fault's wakeup runs took 95 s each, as the drawn core's do.
The CI run of the whole sign-off is timed in README.md.
