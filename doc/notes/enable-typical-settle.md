# clevra_pa's first driver after the PD command at typical

## Seen

`make` on commit b2f759c runs every bench once at typical, and the enable
bench of clevra_pa gave no figures there. Its post script stopped with
"collector 1 has not settled after the PD command when the record ends":
C1 peaked at 1.2414 V over the last 1 ns of the modes run, 3.06 mV above
the 1 ns before, against the bench's 2 mV (`signoff sim signoff/clevra.toml
enable --corner typical --samples 0 -j 1`, extracted core). The sign-off
runs clevra_pa's enable bench only at fast_hot and fast_cold, where the same
check read 1.18 and 0.00 mV, so no row of the CI showed it. The modes run
ended 8 ns after the command at every corner. At the slow corners it would
have failed as well: read at 8 ns after the command on a copy of the deck
whose modes run went on to 40 ns, C1 moved 9.46 mV at slow_hot and
16.03 mV at slow_cold.

## Cause

The first driver is the last stage to turn off, because its 2 um shunt
empties the largest bias bypass (22 pF). Its collector's peak is the DC
level plus the drive that still reaches C1 through the off stage. After the
command the peak first falls with the stage's swing and then rises again
with its DC level while the last of its current tails off. That tail is
slower at the weaker processes and lower supplies. The change between the
last two windows was 1.18 mV at 8 ns after the command at fast_hot, and on
the copies of the deck that ran on to 40 ns it fell to about 1 mV at 9 ns
at typical (0.92 mV), 13.5 ns at slow_cold (0.97 mV) and 17 ns at slow_hot
(1.07 mV). The 8 ns had been chosen from trials at the two fast corners
only.

## Fix

The modes run now ends a time after the command (pd_run in
benches/enable.sp) that follows the corner's supply, the only corner figure
besides temperature that the deck can read, and in the corner set it tells
the fast (1.32 V), typical (1.2 V) and slow (1.08 V) corners apart. The
times are the least that bring the last change to about half of the 2 mV
check on the nominal part. The deck prints the stop that it chooses as
modes_stop_ns, and clevra/enable.py checks the run's end against it.

| Macro | Fast corners | Typical | Slow corners |
|---|---|---|---|
| clevra_pa | 8 ns (unchanged) | 9 ns (was 8) | 17 ns (was 8) |
| clevra_pc | 10 ns (was 22) | 12 ns (was 22) | 22 ns (unchanged) |

clevra_pa's fast corners, the only ones where the CI runs its enable bench,
keep their run, so the CI's cost for it is unchanged and every figure of
both fast corners is the same to the last printed digit. clevra_pc's
typical run, which the CI runs once, is 10 ns shorter, and so are its
nine fast_cold runs, 12 ns shorter each. Each modes run steps at 1 ps with
the same breakpoints whatever its stop, so a shorter run is the longer
one's record cut short. The modes records of the clean-clone CI run of
commit 1737ab4 at fast_cold (the nominal part and its 8 seeds, 22 ns after
the command), cut 10 ns after the command, give a last-window change of
0.22 to 0.25 mV and every peak after the command as it was. A signoff sim
of clevra_pc's enable bench at fast_hot on commit 1caf51e, nominal, cut in
the same way, gives 5.65 mV at 8 ns and 0.23 mV at 10 ns, so both fast
corners stop 10 ns after the command. The figures read at the record's end
(vce1_off_v to vce4_off_v, pd_settle_change_mv, pd_swing_left_pct) move
with the stop, and none is a row.

## Runs

Each run below is `signoff sim CONFIG enable --corner CORNER --samples 0
-j 1` under `/usr/bin/time -v`, before on commit b2f759c and after on a copy
of it with this fix, clevra_pa on its extracted core and clevra_pc on its
schematic with estimated wire loads, two at a time beside other runs on the
machine. The user CPU times therefore carry a few percent of noise. The
slow corners were not run before the fix as the deck stood, so their
figures before are read 8 ns after the command on copies of commit b2f759c
whose modes run went on to 40 ns.

| Run | enable_peak_v before | enable_peak_v after | User CPU before | User CPU after |
|---|---|---|---|---|
| clevra_pa typical | no value (C1 3.06 mV) | 1.33985 V (restart, C2) | 93.4 s | 105.6 s |
| clevra_pa fast_cold | 1.55374 V | 1.55374 V | 112.8 s | 117.8 s |
| clevra_pa fast_hot | 1.48185 V | 1.48185 V | 84.0 s | 85.5 s |
| clevra_pa slow_hot | no value (C1 9.46 mV) | 1.15249 V | not run | 103.7 s |
| clevra_pa slow_cold | no value (C1 16.03 mV) | 1.20153 V | not run | 111.8 s |
| clevra_pc typical | 1.33301 V | 1.33301 V | 179.7 s | 152.1 s |
| clevra_pc fast_cold | 1.5721 V | 1.5721 V | 189.0 s | 186.4 s |

At clevra_pa's fast corners and clevra_pc's fast_cold every printed figure
is unchanged. At clevra_pc's typical only the figures read at the end of the
PD run move: vce1_off_v to vce4_off_v by 0.12 to 0.37 mV (1.2395 to
1.23914 V on C1), pd_settle_change_mv from 0.003 to 0.990 and
pd_swing_left_pct from 16.37 to 16.11. At clevra_pa's typical the PD run
reads pd_settle_change_mv 0.925 and pd_swing_left_pct 17.08, and its
highest collector is C2 after the burst restart. At the slow corners
pd_settle_change_mv is 1.068 (slow_hot) and 0.039 (slow_cold).
