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

The rating is measured and written into the datasheet's absolute maximum
ratings by clevra/characteristics.py, with the target's verdict. The 12.5
ohm VD resistor (doc/notes/driver-collector-peak.md) holds stage 2 under the
output collector at fast_cold, where compress on the extracted core of
commit 0ede712 now reaches 1.6 V first on C3, at -9.38 dBm, 1.82 dB past
that corner's 1-dB input. At fast_hot stage 2 still reaches 1.6 V first, at
-6.36 dBm, 1.62 dB past its own. That lifts the rating from -12.27 to about
-9.38 dBm, but the target of 2 dB above both fast corners' 1-dB inputs is
-5.97 dBm. Three attempts with larger drops reached -8.25 dBm at most and
each cost OP1dB at slow_hot (doc/attempts/input-rating.md), so the target
stays open in signoff/pending.

The current-density report of `make layout` takes each stage's current at
the rated input or at the fast corners' 1-dB input, whichever is higher.
With the currents at -6.03 dBm of commit 8a110e8's design (5.73, 17.46 and
49.26 mA, fast_cold, in a copy of the script that was not committed) every
drawn path stayed within its limit, the worst the stage 2 unit collector
contacts at 0.970. At -2 dBm, where fast_cold's drivers drew 29.9 mA, the
stage 2 unit collector contacts (1.25), their Metal1 strap (1.02) and the
VD resistor's contacts (1.12) were over.
