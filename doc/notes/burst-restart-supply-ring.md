# Burst restart on the supply's ring

## Seen

The enable bench's modes run now ends its burst once the collectors have
settled and restarts it after a gap, with the 0.1 ns edges of the burst
bench. At fast_cold and the rated -10.7 dBm, nominal, `make burst-gap` puts
C2 at 1.5931 V after a restart 0.25 ns after the end, 19.8 mV above its
1.5733 V after the first onset (doc/burst_gap.md, commit 60ed0f7, extracted
core). Gaps from 0.15 to 0.35 ns lift C2 by 16 to 20 mV, and from 0.75 ns
on the restart stays within 1 mV of the onset. At fast_hot the restart is
at most 4.1 mV above its onset, at 1.4717 V. Over the 8 seeds of
fast_cold (signoff sim enable --samples 8 of commit d61b9e0, extracted
core, gap 0.25 ns) the restart is the highest run on every seed, and five
seeds miss the 1.6 V of enable_peak_mismatch. The table below gives each
seed's highest collector after the first onset and after the restart, both
on C2.

| Seed | Onset (V) | Restart (V) |
|---|---|---|
| 1 | 1.5908 | 1.6142 |
| 2 | 1.5921 | 1.6150 |
| 3 | 1.5809 | 1.6024 |
| 4 | 1.5700 | 1.5897 |
| 5 | 1.5807 | 1.6020 |
| 6 | 1.5792 | 1.5998 |
| 7 | 1.5869 | 1.6090 |
| 8 | 1.5593 | 1.5765 |

## Cause

When the burst ends, the supply current falls within a few hundred
picoseconds and the grid's 0.5 nH keeps driving its current into the core's
decoupling. On seed 2 the VCC pin rises from 1.317 V under drive to 1.352 V
at the restart's edge, and VO follows it through the 6 ohm drop to 1.211 V,
42 mV above its quiescent level. VD lags behind its 12.5 ohm and rises at
most 5.3 mV above quiescent, so the supply reaches C2 mostly through the
output stage that C2 drives. The restart then meets the supply at the top
of its ring, where the first onset met it at rest. A damped 1 nF at the
VCC pin, which no layout of the core can hold, kept the pin within 7.5 mV
of quiescent and brought the restart to 1.5973 V, 3.6 mV above its own
onset, so the ring sets about four fifths of the overshoot.

## Damping trials

Each trial changed the named devices in the extracted netlist of the
signoff sim run of commit 60ed0f7 at fast_cold and ran the modes run alone
on seed 2 at -10.7 dBm, with the kit's mismatch sections at seed 2 and a
gap of 0.25 ns unless noted. The unchanged deck gives the whole deck's
figures within 0.1 mV. Added devices carry no extracted wiring. Every
resistor below is an rsil, whose value is 7 ohm a square plus 4.5 ohm um
at each head over its width, and every capacitor a 5 pF cap_cmim of
57.68 by 57.68 um. The table below gives each trial's C2 after the first
onset, the highest collector after the restart and the VCC pin's highest
level between the end and 0.3 ns after the restart.

| Trial | Change | C2 onset (V) | Restart (V) | VCC pin (V) |
|---|---|---|---|---|
| 0 | none | 1.5921 | 1.6150 (C2) | 1.3526 |
| 1 | Xdr 3.2 ohm (w 5 um, l 1 um) | 1.5914 | 1.6121 (C2) | 1.3518 |
| 2 | as 1, Xvdr 3.2 ohm (w 5 um, l 1 um) | 1.5918 | 1.6122 (C2) | 1.3518 |
| 3 | as 1, Xdh to dmp (damped) | 1.5909 | 1.6104 (C2) | 1.3511 |
| 4 | 8 more capacitors on dmp (80 pF), Xdr 1.6 ohm | 1.5924 | 1.6103 (C2) | 1.3449 |
| 5 | as 4, Xdr 3.2 ohm (w 5 um, l 1 um) | 1.5916 | 1.6086 (C2) | 1.3466 |
| 5 | as 4, Xdr 3.2 ohm, gap 0.35 ns | 1.5916 | 1.6059 (C2) | 1.3466 |
| 6 | 4 more capacitors on VO | 1.5929 | 1.6500 (C3) | 1.3442 |
| 7 | 1 nF and 0.7 ohm at VCC, not drawable | 1.5937 | 1.5973 (C2) | 1.3274 |

A damping resistance nearer the grid's characteristic impedance (about
3.4 ohm against 44 pF) shortens the ring but hardly lowers its first peak,
which the grid's current sets against the capacitance: doubling the damped
capacitance removed 6.4 mV, at about 26,600 um2 of cap_cmim, and the best
change that costs no area (trial 3) removed 4.6 mV. Capacitance on VO slows
its drop at the onset, and C3 rises 23 mV there. None of the trials brings
the restart within 1.6 V on seed 2 at -10.7 dBm, so spice/clevra_core.sp
is left as drawn, and the sparam and startup benches were not rerun on any
of them.

## Fix

No drawable damping holds the rating, so the restart run stays in the
enable bench, with the worst gap of 0.25 ns as its default, and the rating
has to come from the drive at which every run holds. The same modes run on
the unchanged core and seed 2 put C2 at 1.5990 V after the restart at
-11.0 dBm and at 1.5834 V at -11.3 dBm (1.5783 and 1.5646 V after the
onset). The other seeds were not run at those drives.

## Seen again on the redrawn core

With each driver's own supply filter beside its VD pin and the drivers'
drops halved (commit 77f3ba0), `make burst-gap` at -10.3 dBm puts the
highest restart at the shortest gap, 0.1 ns: C3 at 1.5481 V at fast_cold,
7.5 mV above its onset, and C2 at fast_hot 7.6 mV above its own
(doc/burst_gap.md). C2 no longer sets it, because its supply no longer
follows VO through a shared filter. The enable bench's gap default is now
0.1 ns. Over the seeds of fast_cold the restart is still the highest run on
every seed, and seed 8 sets the rating: C3 at 1.5841 V at -10.3 dBm. With
the grid's 0.5 nH and 0.2 ohm removed from that seed's deck, the onset and
the restart stay within 1.3 mV of the settled peak, so the ring still sets
the overshoot. Damping the undamped 4 pF (Xdh) removes 2.1 mV, and 40 pF
more damped decoupling removes 8.7 mV of the nominal part's 13.9 mV,
which needs the core to grow by a row (doc/attempts/input-rating.md). The
rating rises from -10.7 to -10.3 dBm with the redrawn core, and the damping
is not drawn yet.
