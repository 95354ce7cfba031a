# Model's wake-up fit left a slow tail

## Seen

The first model bench at typical (signoff sim model, extracted core) fitted
a wake-up time constant of 6.19 ns by least squares on the envelope after
the PD pin's edge, and stopped because that did not settle in the 12 ns
before the first drive step was measured. With that time constant the
model would have been 0.9 dB low on the first checked step.

## Cause

The transistors do not wake as a first-order system. In that run the gain
stayed more than 14 dB below settled for 6 ns after the enable and then
rose to within 1 dB in about 1 ns, which fits the 6 ns that the stage 2
bias bypass (10 pF) takes to charge from IREF2 by its design figure; the
bias node itself was not probed. A least-squares exponential through that
shape trades the delay against the rise and ends up with a long tail that
the transistors do not have.

## Fix

The time constant is now the one whose first-order response enters the
1 dB band when the transistors do, timed from the PD pin's edge (tau is the
1-dB time over ln(1 / (1 - 10^(-1/20))), 2.84 ns at typical in the CI run
of c398bb6, extracted core). The model
then wakes as fast as the transistors in the one figure that the
specification holds, and settles in the drive steps. The -30 dBm step that
holds the wake-up was lengthened from 14 ns to 24 ns after the enable, and
the drive steps shortened from 2.5 ns to 2 ns, so that the model's
response has five time constants to settle in before the first step is
measured and the run still ends at 80 ns.
