calibrate_range_edge - RANGE and CAL_REQ in one CLK period, oscillator running
* =============================================================================
* calibrate_range_edge.sp - fast-range calibration started from the slow range
* =============================================================================
* The oscillator runs on the slow range from EN; RANGE rises 100 ns before
* CAL_REQ, so both are seen on the same CLK edge.
.param range_hi       = 1
.param target_hz      = 262144
.param settle_periods = 4
.param t_max          = 200n
.param range_late     = 1
.include $ROOT/benches/calibrate.inc
.include $ROOT/benches/measure_calibration.inc
.end
