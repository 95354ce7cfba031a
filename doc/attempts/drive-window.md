# Drive window: design attempts

## 1. Target

The drive window is the 50 ohm input rating less the least available input
at which every corner and every seed delivers 4 dBm into 50 ohm at 27 GHz.
The design target is a window of at least 1 dB on every corner and seed.
The levers, in the order weighed, are the reference's law over
temperature, the gain placed in each stage, a stage that stops the drive
growing at fast_cold and not at slow_hot, and the damping of the supply's
ring that the burst restart meets.

## 2. Runs

Every run is `signoff sim signoff/clevra.toml compress` with
`--samples 8` at slow_hot, fast_hot and fast_cold, on the extracted core,
and the enable bench at fast_cold over its 8 seeds. B is the CI run of
commit e5ada4c. A1 is the reference's law alone, on the drawing of commit
e5ada4c. A1F is A1 with the E pins moved clear of every element and the
mirrors re-sized for the new law (commit f649374); its rating comes from
the enable bench at -9.8 dBm and the decks of seeds 1 and 3 at -9.9 and
-10.0 dBm.

| Run | Change | Gain slow_hot / fast_cold (dB) | Rating (dBm) | Least input for 4 dBm (dBm) | Window (dB) |
|---|---|---|---|---|---|
| B | none | 15.1 / 20.4 | -10.3 | about -9.8 (slow_hot seeds 1, 5 and 6) | about -0.5 |
| A1 | references proportional to absolute temperature | 16.22 / 19.29 | not set; seed 8 at fast_cold 1.5949 V at -9.5 dBm | -11.17 (slow_hot seed 1) | 0.87 at -10.3 dBm |
| A1F | A1 on the final drawing | 16.70 / 19.64 | -10.0 (seed 3 at fast_cold) | -11.73 (slow_hot seed 5) | 1.73 |

## 3. Result

A1F is kept. The law narrows the small-signal spread from 5.3 to 2.9 dB.
The rating rises by 0.3 dB, because fast_cold's collectors carry 0.84
times the current, and the least input for 4 dBm falls by about 2 dB,
because slow_hot's gain rises. The window is 1.73 dB on the worst seed,
so the other levers were not needed. The cost is at slow_cold, whose
current falls with its temperature: its OP1dB fell from 6.25 to about
5 dBm, and the wake-up from a long power-down slows there (README
section 3).
