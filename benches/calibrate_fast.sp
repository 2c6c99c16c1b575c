calibrate_fast - whole circuit, one calibration on the 262.144 kHz range
* =============================================================================
* calibrate_fast.sp - calibration at 262.144 kHz
* =============================================================================
.param range_hi       = 1
.param target_hz      = 262144
.param settle_periods = 4
.param t_max          = 200n
.param range_late     = 0
.include $ROOT/benches/calibrate.inc
.include $ROOT/benches/measure_calibration.inc
.end
