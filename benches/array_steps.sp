array_steps - fast-range period at the carries of the drawn trim array
* =============================================================================
* array_steps.sp - period on the 262.144 kHz range at the codes on both sides
* of every major carry, on the extracted osc_trim (make array-steps)
* =============================================================================
* scripts/array_steps.py turns the periods into steps in units of the mean
* step from TRIM = 0 to TRIM = 511. A carry that steps by many mean steps
* leaves a band of frequencies that no code reaches.
.param range_hi   = 1
.param t_est0     = 3u
.param t_est_code = 12.5n
.control
set codes = ( 0 1 15 16 31 32 63 64 127 128 255 256 511 )
.endc
.include $ROOT/benches/array_codes.inc
.end
