# Driver collectors at the fast corners: three design attempts

## 1. Target

BVCEO binds every npn13G2, so each driver's collector is held to the
output's 1.6 V peak at the 1-dB input. The design target is at most 1.56 V
on every seed at both fast corners, with OP1dB at slow_hot kept at its
4.88 dBm (the target there is 5 dBm nominal and 4.5 dBm on every seed,
doc/attempts/op1db-slow-hot.md). At the start stage 2's collector peaked at
1.636 V at fast_cold and 1.625 V at fast_hot (compress, CI run of commit
b20f93d), because VD sat only 85 mV below VCC and the 12-unit stage swings
0.41 V there.

## 2. Runs

Every run is `signoff sim signoff/clevra.toml compress --corner CORNER
--samples 0 -j 1` with its own `--out` folder, on the extracted core, made
on the working tree of commit fa3fc26 with the change named below. Runs A2
and A3 put an ideal resistor and an ideal 10 pF capacitor into clevra_pa,
between the core's VD port and the chokes, to try a drop before drawing it.
Runs D1 to D4 drew their change (`make layout`) and took the output stage's
VCC feed and VO strap (0.516 ohm) into clevra_pa.

| Run | Change | fast_cold Vce2 (V) | fast_cold OP1dB (dBm) | slow_hot OP1dB (dBm) |
|---|---|---|---|---|
| B | none | 1.636 | 8.83 | 4.88 |
| A1 | stage 3 series coil 10 to 60 pH | not run | not run | 4.24 |
| A2 | 7 ohm and 10 pF ahead of the stage 2 choke only | 1.562 | 8.86 | 4.95 |
| A3 | 5.2 ohm and 10 pF ahead of both driver chokes | 1.557 | 8.86 | 4.92 |
| D1 | VD resistor an rppd of 12.5 ohm, drawn | 1.509 | 8.59 | 4.56 |
| D2 | D1 without the VCC feed and VO strap | not run | not run | 4.60 |
| D3 | D1 with an ideal 10 pF from VD to ground | not run | not run | 4.86 |
| D4 | D1 with half of the VD capacitors undamped, drawn | 1.525 | 8.78 | 4.87 |

A1 swung C2 by 0.18 V instead of 0.29 V at slow_hot, but the lower
interstage impedance cost 0.64 dB of OP1dB there, so the network was left
as it was. A2 and A3 showed that a drop ahead of the driver chokes costs
nothing at slow_hot, where stage 2 peaks at only 1.22 V. A second drawn
resistor for stage 2 alone would have needed a new port and its own
capacitors, so the shared VD resistor was raised instead. The rsil that it
had fell from 6.23 ohm at typical to 4.62 ohm at fast_cold (bcs, -20 C) and
rose to 8.34 ohm at slow_hot (wcs, 85 C), the opposite of what the
collectors need, so it became an rppd, which moves by under 0.3 % over
temperature (kit models at -20, 27 and 85 C).

D1 held stage 2 at fast_cold but lost 0.32 dB at slow_hot. D2 put only
0.05 dB of that on the VCC feed and VO strap, and D3 gave it back with an
undamped capacitor at VD. The damped VD capacitors reach ground through
the 1.6 ohm damper, which the driver chokes see at 27 GHz once the larger
resistor no longer shares VCC's decoupling with them. D4 draws that
capacitor: Xvd1 and Xvd2 have their bottom plates grounded, and Xvd3 and
Xvd4 keep the damper. mu at slow_hot stayed at 1.0485, its least at
0.1 GHz, and S21 at 27 GHz fell by 0.14 dB (sparam at every corner, D4).

## 3. Result

D4 is the design: Xrvd is an rppd of w = 31 um and l = 1.22 um (12.5 ohm,
91 contacts a side) and half of the 20 pF is undamped. On the runs above it
gives 1.525 V at fast_cold and 1.537 V at fast_hot for stage 2, 1.303 V and
1.338 V for stage 1, with the output collector at 1.531 V and 1.494 V, and
4.87 dBm at slow_hot. The seeds of both fast corners are judged in the CI
run by the rows vce1_peak_mismatch and vce2_peak_mismatch.
