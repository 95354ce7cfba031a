# Input power rating: design attempts

## 1. Target

The datasheet rates the largest available input at which every collector
stays within 1.6 V into 50 ohm at every corner. The design target is a
rating at least 2 dB above each fast corner's 1-dB input, so that one drive
level serves a tile whose transmitter moves with corner and temperature.
An attempt is kept only if it holds OP1dB at slow_hot at its 4.87 dBm.

## 2. Runs

Every run is `signoff sim signoff/clevra.toml compress --corner CORNER
--samples 0 -j 1` with its own `--out` folder, on the extracted core, with
the compress staircase that steps on to 4 dBm. B is commit 0ede712, the
design with the 12.5 ohm VD resistor (doc/attempts/driver-collector-drop.md).
R1 and R2 change one resistor of B, each drawn with `make layout` before its
runs.

| Run | Change | fast_cold: first at 1.6 V, past its 1-dB input | fast_hot: first at 1.6 V, past its 1-dB input | slow_hot OP1dB (dBm) |
|---|---|---|---|---|
| B | none | C3 at -9.38 dBm, 1.82 dB | C2 at -6.36 dBm, 1.62 dB | 4.87 |
| R1 | VD resistor 16.1 ohm (l = 1.65 um) | C3 at -9.28 dBm, 1.96 dB | C3 at -4.62 dBm, 3.46 dB | 4.65 |
| R2 | output drop resistor 7.0 ohm (l = 1.425 um) | C2 at -9.35 dBm, 1.89 dB | not run | 4.77 |
| R3 | R1 and R2 together | C3 at -8.25 dBm, 3.01 dB | not run | 4.55 |

## 3. Result

None of the three is kept, and the design stays at B. The rating is the
least input over the corners, and fast_cold, with the most gain, reaches
1.6 V first. On B its output collector does so 1.82 dB past its own 1-dB
input, while fast_hot's 1-dB input lies 3.23 dB above fast_cold's. A rating
2 dB above both fast corners' 1-dB inputs is therefore -5.97 dBm, 5.2 dB
past fast_cold's compression, where B's output collector is far above
1.6 V.

Each resistor trades the slow corner against the fast one. A larger VD drop
moves stage 2's collector down at the fast corners (R1), and a larger
output drop moves the output collector down (R2), but both take supply
headroom from slow_hot, which compresses in its drivers and its output
stage's current at 1.08 V. With both (R3) fast_cold reaches 1.6 V 3.01 dB
past its 1-dB input, and the rating rises by 1.1 dB to -8.25 dBm, still
2.3 dB short of the target, while slow_hot loses 0.32 dB. Closing the rest
needs a stage that limits the drive before the output collector reaches
1.6 V at the fast corners and not at slow_hot, or a gain that spreads less
than 6 dB over the corners. Neither is within the blocks of this design, so
the target stays missed, with its best figure from B, and signoff/pending
keeps it open.
