# Driver collector overshoot across the enable

## Seen

With the bypasses first drawn for the mirror loops (5, 10 and 30 pF on
stages 1, 2 and 3), the enable bench at fast_cold and -9.4 dBm read C2 at
1.678 V 6 ns after the enable, 81 mV above its settled 1.597 V
(`signoff sim signoff/clevra.toml enable --corner fast_cold`, drawing of
that trial). Stage 3's IREF pin was still rising then, 0.74 to 0.85 V
against its settled 0.88 V. fast_hot read C2 at 1.557 V, 72 mV above its
settled value.

## Cause

Each stage wakes when its reference current has charged its bias bypass,
about C times 0.9 V over IREF: 3, 6 and 9 ns for the three stages. Stage 3,
the last awake, left stage 2 driving an output stage whose bases drew little
and loaded its collector lightly, while stage 1 already gave stage 2 its
full drive. Before the mirror change the order was the other way, because
stage 3's bypass was 2 pF.

## Fix

Stage 1 wakes last. Its bypass is 22 pF (three cap_cmim of 7.4 pF), which
IREF1 charges in about 13 ns, so each driver's drive grows only once the
stage that it drives is biased. A trial with 15 pF on stage 1 and 30 pF on
stage 3 already held the peak at its settled value, and 22 pF leaves room
for mismatch between the stages' charging. On the drawing of commit 534d620
at -9.5 dBm, the enable bench reads 1.5955 V at fast_cold (C3, 0.78 mV above
its settled value) and 1.4825 V at fast_hot. The wake-up at slow_cold grows
from 6.9 to 15.7 ns, and to 22.0 ns with the references gated by PD.

The trials also showed that a drive held near the staircase's crossing
reads the collector higher than the staircase does. On the trial's netlist,
whose own compress run was not made, -9.4 dBm held C3 at a settled 1.6002 V,
while compress on the final drawing, which differs from the trial only in
its bypass layout, puts C3 at 1.6 V at -9.31 dBm. The datasheet therefore
states the input rating 0.1 dB below the crossing, rounded down to 0.1 dB,
and the enable bench is driven there.

## The model bench

The later wake-up also failed the model bench. In the signoff run of commit
534d620, model_gain had no value at four corners, because the wake-up time
constant fitted to the transistors (5.7 ns at typical) did not settle within
the 22.8 ns between the PD pin's edge and the run's settled reference. The
wake-up run of benches/model_wake.sp now ends 45 ns after the enable
(commit 57d7f53), where every corner settles, up to 7.0 ns at slow_cold.
