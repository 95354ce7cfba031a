Clevra wake-up from power-down and turn-off
* ============================================================================
* wakeup.sp  --  gain settling after a long power-down, and turn-off
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

.include wakeup_runs.sp

* ----------------------------------------------------------------------------
* Turn-off run
* ----------------------------------------------------------------------------
* A third run, after the two of wakeup_runs.sp, starts from the enabled
* operating point with the same tone, so that its first 3 ns repeat the
* reference run, and pdin rises at 3 ns. It ends 15 ns after the command,
* because wakeup holds 2 ns of record past the turn-off, and clevra_pc
* turned off in 9.4 ns at slow_cold and the bias bypass fault of clevra_pa
* in 8.2 ns at slow_hot.
.control
alter varm dc = 1
alter @vpdsel[pwl] = [ 0 0 2.95n 0 3.05n 1 ]
tran 4p 18n 0 4p
let turnoff_end_ns = 1e9*time[length(time)-1]
print turnoff_end_ns
let src  = v(gen)
let out  = v(rfout)
let pdin = v(pdin)
let pd   = v(pd)
set wr_singlescale
set wr_vecnames
wrdata turnoff.dat pdin pd src out
.endc
.end
