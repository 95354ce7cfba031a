* ============================================================================
* rating.sp  --  input rating of each macro into 50 ohm
* ============================================================================
* The largest available input, on a 0.1 dB grid, at which every collector of
* every run of the enable bench and every compress crossing stays within
* 1.6 V less the rating's allowance, at both fast corners and on the 8 seeds
* of fast_cold. The enable bench drives each macro here, and compress reads
* the output here. Each figure's run is named in the datasheet (section 3.1).
.param pa_rating_dbm = -9.8
.param pc_rating_dbm = -10.1
.param rating_dbm    = {combined ? pc_rating_dbm : pa_rating_dbm}
.csparam rating_dbm  = {rating_dbm}
