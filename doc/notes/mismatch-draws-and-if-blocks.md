# clevra_pc's unchosen instances changed clevra_pa's mismatch seeds

## Seen

With clevra_pc placed in the tile ahead of clevra_pa, inside an
`.if (combined == 1)` block, the compress runs of clevra_pa on the 8 seeds
of fast_hot no longer gave the figures of the CI run of commit c611a3e,
although every nominal figure was the same to the last printed digit. The
second driver's worst seed moved from sample 1 (1.555 V) to sample 6
(1.551 V), and the output stage's range from 1.495 to 1.513 V to 1.494 to
1.507 V.

## Cause

ngspice expands the instances of both branches of an `.if` block before it
drops the unchosen one, which is also why an unknown subcircuit in the
unchosen branch is an error. Each expanded device with a mismatch parameter
takes the next number of the run's seed, so clevra_pc's 124 HBTs and its
fixture mirrors, expanded first, shifted every draw of clevra_pa's own
devices.

## Fix

clevra_pc and its fourth reference pin and mirrors stand in one block at the
end of the fixture (benches/tile_pc.sp, included last by benches/fixture.sp),
after every device of clevra_pa's tile. signoff sim of compress at fast_hot
on the 8 seeds then gave the figures of commit c611a3e again (C2 1.5554 V on
sample 1, the output stage 1.4948 to 1.5134 V). clevra_pc's own seeds draw
after clevra_pa's unchosen devices, so its seeded figures are those of the
CI run named in the README.
