# Compression staircase ended short of the 1-dB point

## Seen

compress at fast_hot over 8 fixed seeds (`signoff sim signoff/clevra.toml
compress --corner fast_hot --samples 8`, extracted core of commit f1af2fc)
failed on one seed with "no 1-dB point, as the gain falls by 0.911 dB at
most up to -5.00 dBm in". The nominal run had its 1-dB input at -5.29 dBm.

## Cause

The staircase stopped at -5 dBm, and the fast corners, where the output
stage compresses late, reach their 1-dB point near the top of it.
Stronger drivers then moved the 1-dB inputs of the cold corners down to
-11.4 dBm, below the old staircase's 0.5 dB steps.

## Fix

The staircase runs from -24 dBm to -2 dBm, with 0.5 dB steps from -14 dBm,
29 steps of 1 ns in all, so that every corner's 1-dB point falls between two
steps 0.5 dB apart.

## Drive past compression

The input rating needs the drive at least 10 dB past every corner's 1-dB
input, up to 1.97 dBm at fast_hot, so the staircase goes on from -2 dBm to 1
and 4 dBm. In the first extension, three 1 ns steps at 0, 2 and 4 dBm, the
solver took two to three times longer for each nanosecond of overdrive than
below it: compress on the extracted core took 576 s of user time at
fast_cold and 456 s at fast_hot, against 423 and 354 s with the staircase
that ends at -2 dBm. The two steps above -2 dBm are therefore 0.5 ns long,
and the run ends at 30.5 ns. The staircase below -2 dBm is unchanged, and
OP1dB, the collector peaks and the choke currents at the 1-dB input came
out the same to every printed digit at both fast corners.

The short steps settle. At fast_hot the 0.5 ns step at 4 dBm gives every
collector peak within 2.2 mV, every choke current within 0.03 mA and the
output power within 0.002 dB of the 1 ns step at 4 dBm of the first
extension. The run times of compress are given below, each `signoff sim
signoff/clevra.toml compress --corner CORNER --samples 0 -j 1` on the
extracted core of the drawing of commit fa3fc26, timed by /usr/bin/time on
a machine shared with other runs.

| Staircase | Commit | Corner | User time | Wall time |
|---|---|---|---|---|
| to -2 dBm, 29.5 ns | fa3fc26 | fast_cold | 423 s | 7:06 |
| to -2 dBm, 29.5 ns | fa3fc26 | fast_hot | 354 s | 5:57 |
| 1 ns steps to 4 dBm, 32.5 ns | c6a97ee | fast_cold | 576 s | 9:41 |
| 1 ns steps to 4 dBm, 32.5 ns | c6a97ee | fast_hot | 456 s | 7:39 |
| 0.5 ns steps to 4 dBm, 30.5 ns | 8a110e8 | fast_cold | 457 s | 7:39 |
| 0.5 ns steps to 4 dBm, 30.5 ns | 8a110e8 | fast_hot | 378 s | 6:21 |

The staircase has since been cut to what its figures read: -24 dBm, a 1 ns
ramp to -14 dBm, 0.5 dB steps of 0.75 ns from -13.5 to -5 dBm, and the
steps at 1 and 4 dBm, 16.5 ns at 1 ps under trapezoidal integration. Every
corner's and seed's 1-dB input and the fast corners' first collector at
1.6 V still fall between two steps 0.5 dB apart (doc/notes/signoff-cost.md).
