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
* clevra_pc: -9.5 dBm held its enable bench at both fast corners before the
* burst restart was in the bench, and its seeds' compress crossing at
* fast_cold fell up to 0.51 dB below the nominal part's. At -9.7 dBm the
* restart 0.1 ns after the end took C3A to 1.6017 V at fast_cold (CI run of
* commit ffa7f66, before the references rose with temperature).
.param pa_rating_dbm = -10.0
.param pc_rating_dbm = -10.1
.param rating_dbm    = {combined ? pc_rating_dbm : pa_rating_dbm}
.csparam rating_dbm  = {rating_dbm}
