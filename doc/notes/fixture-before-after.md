# Every row before and after the fixture as rated

The fixture of commit 22c6995 left the VCC pin one grid drop below the
corner's supply and fed the IREF pins 2.7 to 8.2 % less than their rated
currents (doc/notes/fixture-as-rated.md). Every row was rerun on the
fixture that holds the pin at the supply and trims each reference to its
rated current. The table below gives each row's figure at each corner,
before and after, as "before / after". The figures before are those of the
datasheet of commit 22c6995, from the CI run of commit 559dd68 on a clean
clone, and the figures after come from the CI run of commit c611a3e on a
clean clone, whose every figure equals that of commit 2836e84. Both are on the extracted core, except model_gain, which
compares the Verilog-A model with a transistor run of it. A mismatch row
gives its range over the 8 seeds.

| Row | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| s21_27g | 18.44 / 18.61 | 15.08 / 15.38 | 18.21 / 18.63 | 17.81 / 17.81 | 21.14 / 21.22 |
| s21_band | 17.56 / 17.74 | 14.01 / 14.31 | 17.14 / 17.57 | 17.16 / 17.17 | 20.49 / 20.57 |
| s11_band | -11.65 / -11.68 | -10.08 / -10.13 | -10.72 / -10.8 | -12.49 / -12.5 | -13.13 / -13.15 |
| s22_band | -8.995 / -9.04 | -8.966 / -9.062 | -9.633 / -9.787 | -8.38 / -8.371 | -9.048 / -9.059 |
| mu | 1.053 / 1.053 | 1.048 / 1.048 | 1.049 / 1.049 | 1.058 / 1.058 | 1.058 / 1.058 |
| op1db | 7.513 / 7.704 | 5.065 / 5.335 | 6.264 / 6.84 | 8.752 / 8.791 | 8.869 / 8.959 |
| vce_peak | 1.327 / 1.34 | 1.111 / 1.121 | 1.172 / 1.188 | 1.491 / 1.503 | 1.529 / 1.542 |
| startup | 0.0009391 / 0.0008856 | 0.0009095 / 0.001022 | 0.001589 / 0.001794 | 0.003219 / 0.003227 | 0.003099 / 0.003097 |
| wakeup | 12.78 / 12.48 | 14.26 / 13.74 | 15.74 / 14.63 | 10.19 / 10.26 | 11.26 / 11.19 |
| pd_current |  | 0.01776 / 0.01778 |  | 1.134 / 1.135 |  |
| quiescent | 54.04 / 56 |  |  |  |  |
| function_typical | 18.4 / 18.57 |  |  |  |  |
| function | 18.4 / 18.57 | 15.07 / 15.36 | 18.15 / 18.58 | 17.8 / 17.81 | 21.06 / 21.14 |
| model_gain | 0.05904 / 0.06381 | 0.009466 / 0.01513 | 0.08114 / 0.102 | 0.01916 / 0.01678 | 0.1201 / 0.1193 |
| s21_27g_mismatch |  | 15.04 to 15.4 / 15.32 to 15.69 |  |  |  |
| op1db_mismatch |  | 5.005 to 5.2 / 5.26 to 5.457 |  |  |  |
| vce_peak_mismatch |  |  |  | 1.481 to 1.501 / 1.495 to 1.513 | 1.519 to 1.54 / 1.533 to 1.554 |
| quiescent_mismatch | 52.34 to 56.18 / 54.29 to 58.07 |  |  |  |  |
| pae | 8.646 / 8.757 |  |  |  |  |
| op1db_stretch | 7.513 / 7.704 |  |  |  |  |
| wakeup_gated |  |  | 21.96 / 20.52 |  |  |
| vce1_peak | 1.182 / 1.189 | 1.048 / 1.052 | 1.043 / 1.045 | 1.337 / 1.348 | 1.302 / 1.312 |
| vce2_peak | 1.348 / 1.36 | 1.154 / 1.163 | 1.181 / 1.193 | 1.534 / 1.546 | 1.523 / 1.535 |
| vce1_peak_mismatch |  |  |  | 1.322 to 1.343 / 1.333 to 1.355 | 1.291 to 1.307 / 1.301 to 1.317 |
| vce2_peak_mismatch |  |  |  | 1.527 to 1.543 / 1.54 to 1.555 | 1.516 to 1.532 / 1.528 to 1.544 |
| enable_peak |  |  |  | 1.483 / 1.468 | 1.595 / 1.573 |
| mirror_peaking | 1.121 / 1.139 | 1.165 / 1.188 | 1.153 / 1.133 | 1.138 / 1.144 | 1.179 / 1.17 |
| iref_headroom | 0.3251 / 0.334 | 0.2349 / 0.2418 | 0.159 / 0.1641 | 0.5041 / 0.5149 | 0.4203 / 0.4305 |
| iref_overvoltage |  |  |  | 0.02247 / 0.02247 |  |
| enable_peak_mismatch |  |  |  |  | - / 1.559 to 1.592 |

The slow corners gain the most, because their pin rose from 1.070 to
1.08 V and their references by 4.4 and 8.2 %: OP1dB at slow_hot rose by
0.27 dB nominal and by 0.25 to 0.26 dB at the ends of the seeds' range,
and at slow_cold by 0.58 dB. The fast
corners' pin rose from 1.309 to 1.32 V, so every collector peak there rose
by 10 to 15 mV. The quiescent power rose by 2.0 mW at typical and to
58.07 mW on seed 8, inside the 60 mW row but above the plan's 57 mW target
(signoff/pending). iref_headroom rose at every corner, because the pin's
distance below the VCC pin grew with the pin's level by more than the
reference's Vbe grew with its current. mirror_peaking moved by -0.02 to
+0.02, to 1.188 at slow_hot.

enable_peak is not the same figure before and after. Before, it was the
enable run alone at -9.5 dBm. After, it is the worst of the enable run, the
burst onset and the PD command at the new rating of -10.7 dBm, set by the
burst onset, and enable_peak_mismatch is new.
