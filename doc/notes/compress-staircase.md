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
