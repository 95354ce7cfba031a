Clevra wake-up from power-down, references gated by PD
* ============================================================================
* wakeup_gated.sp  --  gain settling with the references gated by PD
* ============================================================================

.include ../spice/clevra_pa.sp
.include fixture.sp

* The tile's master currents follow the PD pin, off while it is asserted.
.param refgate = 1

.include wakeup_runs.sp
.end
