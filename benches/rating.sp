* ============================================================================
* rating.sp  --  input rating of each macro into 50 ohm
* ============================================================================
* The largest available input, on a 0.1 dB grid, at which every collector of
* every run of the enable bench and every compress crossing stays within
* 1.6 V less the rating's allowance, at both fast corners and on the 8 seeds
* of fast_cold. The enable bench drives each macro here, and compress reads
* the output here.
*
* clevra_pa: the burst restart on seed 3 of fast_cold sets it. At -10.0 dBm
* it puts C3 at 1.5813 V, and at -9.9 dBm at 1.5856 V, above 1.6 V less the
* allowance of 14.5 mV (signoff sim enable --samples 8 at -9.8 dBm on the
* extracted core of commit f649374, and the decks of seeds 1 and 3 at -9.9
* and -10.0 dBm).
*
* clevra_pc, with its own allowance of 20.6 mV (the 6.87 mV step error of C2
* at fast_hot and the 5.39 mV lag of C3A at fast_cold of make allowance
* MACRO=pc of commit f5d4143, and the regulator's 8.34 mV at the least
* compress crossing, seed 6 of fast_cold, of the run before), not
* clevra_pa's: the PD command on seed 6 of fast_cold sets it. At -10.1 dBm
* it puts C3A at 1.5782 V, and 1.5780 V once the output arrays' mirror
* switches took their wells on their sources (make check of commit
* db9dfe3), within 1.5794 V, and at -10.0 dBm at 1.5814 V (signoff sim
* enable --samples 8 at both drives, schematic with estimated wire loads).
* The least compress crossing less the allowance gives -8.2 dBm.
.param pa_rating_dbm = -10.0
.param pc_rating_dbm = -10.1
.param rating_dbm    = {combined ? pc_rating_dbm : pa_rating_dbm}
.csparam rating_dbm  = {rating_dbm}
