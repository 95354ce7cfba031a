# Input rating below the fast corners' 1-dB input

## Seen

compress now drives every corner on to 4 dBm and prints the available input
at which the first collector reaches 1.6 V against its own emitter. On the
extracted core (commit 8a110e8, `signoff sim signoff/clevra.toml compress
--corner CORNER --samples 0 -j 1` at each corner) the figures are those
below.

| Corner | 1-dB input | First at 1.6 V | Input | Past the 1-dB input |
|---|---|---|---|---|
| typical | -10.11 dBm | C2 | -6.04 dBm | 4.07 dB |
| slow_hot | -9.12 dBm | none up to 4 dBm | | 13.12 dB at the top |
| slow_cold | -11.25 dBm | C2 | 0.61 dBm | 11.86 dB |
| fast_hot | -8.03 dBm | C2 | -8.65 dBm | -0.62 dB |
| fast_cold | -11.39 dBm | C2 | -12.27 dBm | -0.88 dB |

The input rating, the least of the corners, is therefore -12.27 dBm, set by
stage 2 at fast_cold. That is 0.88 dB below fast_cold's 1-dB input and
4.24 dB below fast_hot's, against a target of 2 dB above each. The output
collector reaches 1.6 V at -10.13 dBm at fast_cold (1.26 dB past its 1-dB
input) and at -5.80 dBm at fast_hot (2.23 dB past), and stage 1's at
-4.44 and -2.40 dBm.

## Cause

Stage 2's collector already peaks at 1.636 V at fast_cold's 1-dB input and
1.625 V at fast_hot's, because VD sits only 85 mV below VCC and the 12-unit
stage swings 0.41 V there (architecture, section 3.2). Behind it, the
output collector at fast_cold has only 1.26 dB of drive past compression,
since fast_cold has the most gain (21.2 dB against 15.0 dB at slow_hot) and
its 1-dB input is the lowest.

## Fix

Not fixed. The rating is measured and written into the datasheet's absolute
maximum ratings by clevra/characteristics.py, with the target's verdict.
Once stage 2 holds its collector, the output stage at fast_cold sets the
rating near -10.13 dBm, still 4.10 dB short of 2 dB above fast_hot's
1-dB input. Reaching the target needs a driver that limits before the output
collector reaches 1.6 V, a smaller gain spread over the corners or an output
load line with more headroom, each weighed against slow_hot's OP1dB.

At the target of -6.03 dBm (2 dB above fast_hot's 1-dB input) the chokes
carry up to 5.73, 17.46 and 49.26 mA (fast_cold), and every drawn path
stays within its limit, the worst the stage 2 unit collector contacts at
0.970 (`make layout` with those currents in a copy that was not committed).
At -2 dBm, where fast_cold's drivers draw 29.9 mA, the stage 2 unit
collector contacts (1.25), their Metal1 strap (1.02) and the VD resistor's
contacts (1.12) are over.
