# Model bench figure split by an ngspice note

## Seen

In the clean-clone CI run of commit ffa7f66 the row model_gain gave no value
at fast_hot: clevra.model found no fixture_iref1_ma in the log of the
transistor wake-up run, and signoff counted the run as an error. The log
holds the line as "fiNote: Starting dynamic gmin stepping" followed by the
rest of the figure. The other four corners printed it whole.

## Cause

clevra.model runs ngspice itself, with stdout and stderr into one log. Its
stdout was block-buffered, so a gmin stepping note on stderr could land in
the middle of a printed line. The staircase runs of make ruggedness had the
same fault and were made line-buffered before, and signoff runs every bench
line-buffered, but the model bench's own runs were not.

## Fix

clevra.model, whose runner the model records and make large-signal share,
now runs ngspice under `stdbuf -oL`, as signoff does.
