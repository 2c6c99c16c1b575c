array_carries - slow-range period at the major carries of the drawn trim array
* =============================================================================
* array_carries.sp - period on the 32.768 kHz range on both sides of the
* carries into bits 6, 7 and 8, on the extracted osc_trim
* =============================================================================
* scripts/array_steps.py (post) gives each carry's period gap, the largest
* calibrated error that a target inside it can leave.
.param range_hi   = 0
.param t_est0     = 19u
.param t_est_code = 100n
.control
set codes = ( 0 63 64 127 128 255 256 511 )
.endc
.include $ROOT/benches/array_codes.inc
.end
