# Layout builds of two faults at once failed in the kit's PCells

## Seen

In the first whole CI run with three faults that remake the GDS, the build
of two of them stopped in layout/pcells.py with FileNotFoundError on
/tmp/bondpad_code_pre.py, raised while the kit's PCell library loaded.
signoff counts a failed build as no catch, so the faults check failed,
although the third fault's build had gone through and its fault was caught.

## Cause

The kit's library writes a preprocessed copy of each PCell module under a
fixed name in the temporary folder as it loads, imports it and removes it.
signoff builds the faults' copies of the tree side by side, so two PCell
processes in different copies wrote and removed the same file. Six
processes started at once with the old script gave one such failure.

## Fix

layout/pcells.py points the temporary folder of each PCell process at a
folder of its own, made before the library is imported and removed at exit.
Three rounds of eight processes started at once all passed.
