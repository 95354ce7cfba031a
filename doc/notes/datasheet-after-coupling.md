# Datasheet tables older than E1's coupling

## Seen

Until commit 0f26fdb the datasheet's generated tables came from the
clean-clone CI run of commit bb21612, which is before clevra_pa carried
me1 = -12.2 pH between E1's return and Lc1's winding (commit 78c7f87).
Three of its statements were then false for the macro as built.

- Section 7 gave G = 18.19 dB at typical. The model bench of the CI run of
  commit 0f26fdb fits 17.56 dB to the transistors of the coupled core, and
  the older G lies 0.51 to 0.73 dB above the new one over the corners. That
  is past the specification's 0.5 dB agreement at four corners, and at
  slow_hot (0.51 dB) within the rounding of the two tables.
- Section 3.3 said that every corner and seed delivers 4 dBm from
  -11.89 dBm of available input. With the coupling, seed 2 at slow_hot needs
  -11.37 dBm, a window of 1.37 dB against 1.89 dB.
- Section 2.2 gave the PD pin's 1.43 pF as the typical figure of the table
  in section 2, whose typical figure is 1.17 pF.

## Cause

No `make datasheet` ran after the coupling came in. The model bench refits
the model on every sign-off run, so model_gain passed while the parameters
printed in section 7 were those of the run before the coupling. README
section 4 gave the coupling's effect on the rows, but the datasheet did not.

The two PD figures come from two netlists. The table of section 2 is the
model bench's transistor run on the netlist that clevra.toml simulates, in
which layout/fingers.py writes each series switch as one device with ng the
finger count. The Liberty view's 1.43 pF is the same bench on Magic's
netlist with every finger (CI run of commit e0789cb). In the kit's PSP
model the merged device takes less gate charge than its fingers written one
by one, and the table fell from 1.43 to 1.17 pF when the merged netlist came
in, between the CI runs of commits e0789cb and bb21612.

## Fix

The steps of `make datasheet` read the run folders of the clean-clone CI run
of commit 0f26fdb and rewrote the tables of sections 2, 3.1 (the 50 ohm
input table), 3.2, 3.3, 4.1, 5, 7 and 9 and the plots, and README section 3
follows the same run. clevra/characteristics.py ran with `--only` for every
block but the supply table of section 6, because `make supply-sweep`, whose
folder that block needs, was not run on the coupled core. Section 2 names
the netlist of its table, and section 2.2 gives the Liberty view's figure
with its own netlist and run.
