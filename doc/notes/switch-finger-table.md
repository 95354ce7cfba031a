# Series switches sized from a table made at another finger

## Seen

The PMOS series power-down switches were drawn with 55 um fingers (550, 550
and 1100 um at L = 0.3 um) but were sized from tables/switch_mos.md, which
was made at 10 um fingers. The kit's model gives 0.87 uA/um at 55 um
against 2.74 uA/um at 10 um (mos_ss, -20 C, source at 0.93 V, 20 mV), so
each switch dropped about 50 mV of its IREF instead of 20 mV. sparam at
slow_cold on the extracted core put the IREF pins at 0.9577, 0.9564 and
0.9575 V, 0.113 V below the 1.0708 V VCC pin (commit 808f1e2), against the
datasheet's 0.15 V of compliance.

## Cause

The model's current per um of width falls on wide fingers (2.79, 2.74, 2.31
and 0.87 uA/um at 5, 10, 20 and 55 um, L = 0.3 um), so above about 20 um a
finger passes about the same current whatever its width. The table gave
only the 10 um figure. The off-leakage falls in the same way, which is why
the power-down current was only 0.03 uA.

With the switch between the IREF pin and the bias node, every switch
carries its whole IREF. At 10 um fingers, where the model's per-width
current holds, about 0.15 V of compliance needs under 13 mV of drop, which
takes about 160 fingers in all. The extraction makes one PSP device of every
finger, and each costs run time.

## Fix

Each mirror's diode connection is now closed through its series switch. The
reference units' collectors sit on the IREF pin, and the switch runs from
the pin to the bias node that feeds every ballast, so it carries only the
stage's base current. Its drop is under 2 mV and the IREF pins sit at
0.9111, 0.9093 and 0.9114 V at slow_cold, 0.159 V below the VCC pin (sparam
on the extracted core of commit a36e10d). In power-down the switch opens the
diode connection and the shunt empties the bias node, so the references are
off as well and no current flows from VCC or the IREF pins.

The switches are drawn at 10 um fingers and L = 0.13 um (6, 10 and 20
fingers, 360 um in all), within the rows of tables/switch_mos.md. Their
width is set by the mirror loop that they now close
(doc/notes/mirror-loop-peaking.md), not by their drop. The extraction has
36 switch devices against 40.

A first fix was drawn and not kept: 26, 26 and 50 fingers of 55 um at
L = 0.13 um, still in series with IREF. It passed `signoff run
signoff/clevra_core.toml`, left 0.143 V below the VCC pin at slow_cold and
made every extracted run about 47 % longer (compress at slow_hot 463 s
against 314 s, commit e6da73e).
