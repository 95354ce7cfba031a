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

## 4. Damping the supply's ring on the redrawn core

On the core drawn with each coil's pins side by side (commit 77f3ba0,
extracted core), the burst restart 0.1 ns after the burst's end sets the
rating: at fast_cold C3 peaks 19 mV above its settled level on seed 8 at
-9.9 dBm, and the rating is -10.3 dBm (datasheet section 3.1). Each trial
below changed the extracted netlist of that seed's run of `signoff sim
signoff/clevra.toml enable --corner fast_cold --samples 8 --at
drive_dbm=-9.9`, and ran its deck alone with ngspice, read by
clevra.enable. An added instance moves the kit's mismatch draws of every
later device (doc/notes/mismatch-draws-and-if-blocks.md), so the trial that
adds capacitors was run on the nominal part, against the nominal run at the
same drive.

| Trial | Change | Part | Settled C3 (V) | Onset (V) | Restart (V) |
|---|---|---|---|---|---|
| 0 | none | seed 8 | 1.5828 | 1.5916 | 1.6014 |
| S | the grid's 0.5 nH and 0.2 ohm at 1 fH and 1 uohm, not drawable | seed 8 | 1.5865 | 1.5849 | 1.5861 |
| D1 | Xdh, the undamped 4 pF, on the damped node | seed 8 | 1.5827 | 1.5906 | 1.5993 |
| 0 | none | nominal | 1.5509 | 1.5564 | 1.5648 |
| D2 | 8 more 5 pF cap_cmim on the damped node, its rsil 3.2 ohm | nominal | 1.5510 | 1.5509 | 1.5561 |

With a stiff supply the restart and the onset stay within 1.3 mV of the
settled peak, so the grid's ring sets all of their overshoot. D1 costs no
area and removes 2.1 mV, which at the restart's slope of about 42 mV/dB is
0.05 dB, short of the next 0.1 dB step by itself. D2 removes 8.7 mV of the
nominal restart's 13.9 mV over its settled peak, about 0.2 dB, for 8 places of 62 um, about
26,600 um2 of cap_cmim: the decoupling block has four empty places (columns
0 and 1 of doc/clevra_core_layout.png's lower block), so D2 needs the core
to grow by a row, and half of it, in the empty places, would remove about
half as much. Neither is drawn yet, and the rating stays at -10.3 dBm
(signoff/pending, input_rating).
