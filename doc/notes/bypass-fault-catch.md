# Bias bypass fault on a run with no value

## Seen

With the wake-up run cut to 60 ns past the enable and the bias bypass fault
held to wakeup_gated at slow_cold alone, make check of commit db9dfe3
reported the fault as not caught: "no item of spec:wakeup_gated went from
pass to fail". With the 100 pF bypass the gated wake-up at slow_cold was
still 29.27 dB below its settled gain when the record ended, so clevra.wakeup
gave no value.

## Cause

signoff counts a fault as caught only when a row that passes without it
fails by its figure. A row with no value is an error, not a fail. The gated
reference mirrors start from off at the enable, and at slow_cold IREF2 is
0.84 times its rating, so the faulty bypass takes 85.5 ns to bring the gain
within 1 dB (signoff sim wakeup_gated on a patched copy of commit db9dfe3
with the run taken to 160 ns past the enable).

## Fix

The fault is held to the function row. Its burst, 50 ns after the enable,
meets a second stage that the faulty bypass has not yet biased, and reads
-11.97 dB at slow_cold, 15.16 dB at slow_hot and 10.76 dB at typical against
the row's 10 dB (signoff sim burst on the same patched copy). The five burst
runs cost about 2 CPU-minutes, where the wakeup row's five runs of 80 ns took
up to 472 s each in the clean-clone CI run of commit 1737ab4, and where a
wakeup_gated run long enough to time the fault would add 100 ns at 4 ps to
the nominal run at every CI.
