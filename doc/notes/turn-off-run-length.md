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
