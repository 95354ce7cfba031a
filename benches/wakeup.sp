Clevra wake-up from power-down
* ============================================================================
* wakeup.sp  --  gain settling after a long power-down
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

.include wakeup_runs.sp
.end
