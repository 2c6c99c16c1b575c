array_steps - fast-range period at the carries of the drawn trim array
* =============================================================================
* array_steps.sp - period on the 262.144 kHz range at the codes on both sides
* of every major carry, on the extracted osc_trim (make array-steps)
* =============================================================================
* scripts/array_steps.py turns the periods into steps in units of the mean
* step from TRIM = 0 to TRIM = 511. A carry that steps by many mean steps
* leaves a band of frequencies that no code reaches.
.include $ROOT/build/xschem/ptat_ref.spice
.include $ROOT/build/osc_trim/osc_trim.spice
.csparam half_vdd = {vdd/2}

* -----------------------------------------------------------------------------
* Supply, enable and bias
* -----------------------------------------------------------------------------
vvdd vdd  0 {vdd}
ven  en_s 0 pwl(0 0 1u 0 1.002u {vdd})
ren  en_s en 1k
xref en vpg vpc vdd 0 ptat_ref

* -----------------------------------------------------------------------------
* Trim bits and RANGE high through the pin resistance
* -----------------------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0
vt8  t8_s  0 {b8*vdd}
vt7  t7_s  0 {b7*vdd}
vt6  t6_s  0 {b6*vdd}
vt5  t5_s  0 {b5*vdd}
vt4  t4_s  0 {b4*vdd}
vt3  t3_s  0 {b3*vdd}
vt2  t2_s  0 {b2*vdd}
vt1  t1_s  0 {b1*vdd}
vt0  t0_s  0 {b0*vdd}
vrng rng_s 0 {vdd}
rt8  t8_s  t8  1k
rt7  t7_s  t7  1k
rt6  t6_s  t6  1k
rt5  t5_s  t5  1k
rt4  t4_s  t4  1k
rt3  t3_s  t3  1k
rt2  t2_s  t2  1k
rt1  t1_s  t1  1k
rt0  t0_s  t0  1k
rrng rng_s rng 1k

* -----------------------------------------------------------------------------
* Block and its load
* -----------------------------------------------------------------------------
xosc rng t8 t7 t6 t5 t4 t3 t2 t1 t0 clk vpg vpc vdd 0 osc_trim
xclk_load clk_out clk vdd 0 sg13g2_buf_1
cclk clk 0 20f

.control
set num_threads=1
save v(clk)

* both sides of each carry into bits 4 to 8, bit 0 alone, and the two ends
foreach code 0 1 15 16 31 32 63 64 127 128 255 256 511
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = floor($code / 2^$bit) % 2
    alterparam b$bit = $&level
  end
  reset
  let t_est = 3e-6 + 12.5e-9 * $code
  set period_case = "code $code"
  .include $ROOT/benches/measure_period.inc
  let period_ns = period * 1e9
  echo "period_ns_$code = $&period_ns"
end
.endc
.end
