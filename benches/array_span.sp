array_span - period span of the drawn trim array on the 32.768 kHz range
* =============================================================================
* array_span.sp - period at TRIM = 511 over the period at TRIM = 0, slow range
* =============================================================================
* Runs on the extracted osc_trim: every wire load of the core and the array
* comes from the layout. The reference cell only biases it.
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
* Trim word through the pin resistance; RANGE low
* -----------------------------------------------------------------------------
.param code = 0
vtrim trim_s 0 {code*vdd}
rt8 trim_s t8 1k
rt7 trim_s t7 1k
rt6 trim_s t6 1k
rt5 trim_s t5 1k
rt4 trim_s t4 1k
rt3 trim_s t3 1k
rt2 trim_s t2 1k
rt1 trim_s t1 1k
rt0 trim_s t0 1k

* -----------------------------------------------------------------------------
* Block and its load
* -----------------------------------------------------------------------------
xosc 0 t8 t7 t6 t5 t4 t3 t2 t1 t0 clk vpg vpc vdd 0 osc_trim
xclk_load clk_out clk vdd 0 sg13g2_buf_1
cclk clk 0 20f

.control
set num_threads=1
save v(clk)

* code 0 drives every TRIM pin low, code 1 drives all nine high (511)
set period_mark
foreach code 0 1
  alterparam code = $code
  reset
  let t_est = 20e-6 + 51.1e-6 * $code
  set period_case = "code $code"
  .include $ROOT/benches/measure_period.inc
  let period_us = period * 1e6
  if $code = 0
    echo "period_us_0 = $&period_us"
    set p0 = "$&period_us"
  else
    echo "period_us_511 = $&period_us"
    set p511 = "$&period_us"
  end
end

* a stopped or unsteady clock at either end fails the row with a ratio of 0
if $p0 gt 0 & $p511 gt 0
  let period_ratio = $p511 / $p0
else
  let period_ratio = 0
end
echo "period_ratio = $&period_ratio"
.endc
.end
