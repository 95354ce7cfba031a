# Turn-off run too short for the bias bypass fault

The wakeup bench's turn-off run first ended 7 ns after the PD command. The
slowest corner of the design turns off in 3.7 ns (slow_hot), so the run had
room for it. In the CI run of commit c5f1c19 the planted fault with stage 2's
bias bypass at ten times its value turned off in about 6.4 ns at slow_hot and
5.3 ns at slow_cold. Its record then ended 0.6 and 1.7 ns after the output
fell 20 dB, short of the 2 ns that clevra/wakeup.py requires after the
crossing. The post script failed at those corners, so the wake-up row had no
value there and the fault was reported as not caught.

The cause is that a larger bypass also takes longer to discharge through the
shunt switch, so the fault slows the turn-off as well as the wake-up. The
turn-off run now ends 25 ns after the command (tran to 28 ns), which costs
about 15 s of CPU time a run more, and the fault's wake-up is judged again.

## A shorter run, and the fault on another row

Once the fault was held to the function row, the turn-off run was cut to
10 ns after the command, where clevra_pa's slowest corner still has about 4 ns to
spare. In make check of commit db9dfe3 clevra_pc's wakeup at slow_cold then
had no value: its output fell 20 dB below settled 9.37 ns after the
command, 0.63 ns before the record's end, against the 2 ns that
clevra/wakeup.py holds. The run now ends 15 ns after the command, which
leaves clevra_pc 3.6 ns past those 2 ns and clevra_pa's fault, whose
turn-off took 8.2 ns at slow_hot in the clean-clone CI run of commit
1737ab4, 4.8 ns.
