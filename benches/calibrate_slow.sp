calibrate_slow - whole circuit, one calibration on the 32.768 kHz range
* =============================================================================
* calibrate_slow.sp - calibration at 32.768 kHz
* =============================================================================
.param range_hi       = 0
.param target_hz      = 32768
.param settle_periods = 2
.param t_max          = 200n
.param range_late     = 0
.include $ROOT/benches/calibrate.inc
.include $ROOT/benches/measure_calibration.inc
.end
