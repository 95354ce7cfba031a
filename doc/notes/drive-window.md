# No single drive served every part

## Seen

The tile drives every part at one level, which moves with its own corner.
At the 50 ohm rating of -10.3 dBm of the CI run of commit e5ada4c, slow_hot
delivered 4.07 dBm nominal and 3.61, 3.74 and 3.84 dBm on seeds 1, 5 and 6,
although each part's OP1dB was at least 4.61 dBm: those parts reached
4 dBm only near -9.8 dBm of input, above the rating that fast_cold's
collectors allow. The window between the least drive that gives 4 dBm on
every part and the rating was about -0.5 dB. No row read the output at the
rating.

## Cause

The gain spread over the corners, 15.1 dB small-signal at slow_hot against
20.4 dB at fast_cold. A reference current that is constant over
temperature gives gm = Ic/VT, which falls by 29 % from -20 to 85 C, so 3.3
to 3.6 dB of that spread at each process came from temperature alone. The
rating is held by fast_cold, the corner of most gain, and the least drive
by slow_hot, the corner of least.

## Fix

The tile's references now rise in proportion to absolute temperature from
their rated value at 27 C (benches/references.sp), as a tile's bandgap
gives, so each stage's gm holds over temperature and the quiescent rows at
typical are unchanged. The rating lives in benches/rating.sp, which the
compress and enable benches both read, and compress prints the output at
the rating (pout_rating_dbm) and the window (window_db), the rating less
the least input at which its own staircase delivers 4 dBm. The rows
pout_rating and drive_window hold 4 dBm and 1 dB at every corner and over
the 8 seeds of slow_hot.

The change moved every corner away from 27 C. The mirrors' damping no
longer tracked the pins' impedance (doc/notes/mirror-reference-law.md), an
operating point at fast_hot needed a looser gmin step bound
(doc/notes/op-gmin-step-limit.md), the stage 3 emitter offset at slow_hot
grew with the unit current (doc/notes/stage3-offset-ptat-current.md), and
the current density of the reference paths rose with the current at 85 C
(worst ratio 0.994, the reference collector links and stage 3's reference
lane). The record of the attempt is doc/attempts/drive-window.md.
