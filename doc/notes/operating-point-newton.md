# Operating points spent 3000 iterations before gmin stepping

## Seen

Every operating point of the extracted core, at every corner, printed
"Starting dynamic gmin stepping" after a long pause. The sparam deck's
operating point at typical with the fixture of commit 22c6995 took 3107
Newton iterations and 3.0 s of CPU time (`rusage all` after `op`, one
thread). With the first trimmed fixture it took 9300 to 12200 iterations,
and 54 s when the trim was an integrator.

## Cause

The direct Newton solve of the extracted core never converges, because the
HBTs' self-heating starts from a NaN temperature at the zero initial guess
("The temperature limiting function received NaN"). ngspice tries it first
and gives up only after itl1 iterations, which signoff/clevra.toml raises
to 3000 so that gmin stepping can finish at the hot corners. Each operating
point therefore spent 3000 iterations on a solve that could not succeed,
and gmin stepping itself took about 100.

## Fix

The option noopiter in signoff/clevra.toml goes straight to gmin stepping.
The same deck then took 106 iterations and 0.57 s with the old fixture, and
191 iterations and 0.68 s with a trimmed fixture and the regulator's DC
path of benches/tile.sp, with the same operating point to six digits. The
regulator is a 1 H inductor, not a source that follows the grid's drop,
because the feedback of such a source through the gmin conductances took
gmin stepping to 3957 iterations. The references' trims are set between
operating points (benches/fixture_trim.sp), not by a loop in the circuit:
an integrator's node made gmin stepping crawl, and a trim held by a 1 s time
constant left two mismatch seeds at fast_hot unconverged.

The regulator's inductor carries a 1 mohm resistor. With 1 uohm the model
bench's Verilog-A runs, whose VCC pin has no decoupling, stopped with
"Timestep too small" in the first 15 ps.
