jitter - ramp and threshold noise of the oscillator for a cycle-jitter estimate
* =============================================================================
* jitter.sp - .noise at frozen operating points, calibrated trim words
* =============================================================================
* An estimate from small-signal .noise at frozen operating points, not a
* transient-noise simulation. scripts/jitter.py turns the spectra written
* here into the cycle jitter.
.csparam half_vdd = {vdd/2}
.csparam vdd_c    = {vdd}

* -----------------------------------------------------------------------------
* Supply, enable and bias
* -----------------------------------------------------------------------------
.param en_dc = 0
vvdd vdd  0 {vdd}
ven  en_s 0 pwl(0 {en_dc} 1u {en_dc} 1.002u {vdd})
ren  en_s en 1k
xref en vpg vpc vdd 0 ptat_ref

* -----------------------------------------------------------------------------
* Trim word and range through the pin resistance
* -----------------------------------------------------------------------------
.param range_hi = 0
.param b8 = 0 b7 = 0 b6 = 0 b5 = 0 b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0
vrng rng_s 0 {range_hi*vdd}
vt8  t8_s  0 {b8*vdd}
vt7  t7_s  0 {b7*vdd}
vt6  t6_s  0 {b6*vdd}
vt5  t5_s  0 {b5*vdd}
vt4  t4_s  0 {b4*vdd}
vt3  t3_s  0 {b3*vdd}
vt2  t2_s  0 {b2*vdd}
vt1  t1_s  0 {b1*vdd}
vt0  t0_s  0 {b0*vdd}
rrng rng_s rng 1k
rt8  t8_s  t8  1k
rt7  t7_s  t7  1k
rt6  t6_s  t6  1k
rt5  t5_s  t5  1k
rt4  t4_s  t4  1k
rt3  t3_s  t3  1k
rt2  t2_s  t2  1k
rt1  t1_s  t1  1k
rt0  t0_s  t0  1k

* -----------------------------------------------------------------------------
* Core and its load
* -----------------------------------------------------------------------------
xosc rng t8 t7 t6 t5 t4 t3 t2 t1 t0 clk vpg vpc vdd 0 osc_trim
xclk_load clk_out clk vdd 0 sg13g2_buf_1
cclk clk 0 20f

* -----------------------------------------------------------------------------
* Operating-point holds
* -----------------------------------------------------------------------------
* TNODE and the latch node QB are held through r_hold, 1 mohm for the DC,
* op and noise analyses and 1e15 ohm (open) for the transient. At a trip
* level the latch has no stable state of its own, so QB is forced to the
* state of the ramp that ends there. hsense reads the noise current that
* TNODE draws from its hold, 1 V per A.
.param r_hold   = 1e15
.param v_tnode  = 0.5
.param qb_level = 0
vhold  hold_s 0 dc {v_tnode} ac 1
rhold  hold_s xosc.tnode {r_hold}
vqb    qb_s   0 {qb_level}
rqb    qb_s   xosc.xcore_qb {r_hold}
hsense ramp_noise 0 vhold 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clk) v(vpg) v(xosc.tnode) v(xosc.xcore_dis) v(xosc.xcore_h) v(xosc.xcore_l) vhold#branch

* The trim words are the calibrated words at tt (calibrate_slow and
* calibrate_fast on the extracted core, CI run of commit eed56bc).
foreach range_hi 0 1
  if $range_hi = 0
    set code = 125
    set name = slow
    set t_est = 32.5e-6
  else
    set code = 89
    set name = fast
    set t_est = 4.2e-6
  end
  alterparam range_hi = $range_hi
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = floor($code / 2^$bit) % 2
    alterparam b$bit = $&level
  end

  * ---------------------------------------------------------------------------
  * Trip levels, holds on and EN high from the start
  * ---------------------------------------------------------------------------
  alterparam en_dc    = $&vdd_c
  alterparam r_hold   = 1m
  alterparam qb_level = $&vdd_c
  reset

  * Each comparator trips where its output crosses half the supply. A
  * coarse sweep finds the crossing and a fine one places it. Every analysis
  * starts a plot of its own, so values that later steps read are kept in
  * variables.
  dc vhold 0.05 1.15 5m
  let v_upper = -1
  let v_lower = -1
  meas dc v_upper when v(xosc.xcore_h)=$&half_vdd fall=1
  meas dc v_lower when v(xosc.xcore_l)=$&half_vdd fall=1
  if v_upper le 0 | v_lower le 0 | v_upper le v_lower
    echo "jitter: trip levels not found, $name range"
    quit 1
  end
  let upper_from = v_upper - 10m
  let upper_to   = v_upper + 10m
  let lower_from = v_lower - 10m
  let lower_to   = v_lower + 10m
  set upper_from = "$&upper_from"
  set upper_to   = "$&upper_to"
  set lower_from = "$&lower_from"
  set lower_to   = "$&lower_to"

  dc vhold $upper_from $upper_to 50u
  let v_upper = -1
  meas dc v_upper when v(xosc.xcore_h)=$&half_vdd fall=1
  if v_upper le 0
    echo "jitter: fine upper trip level not found, $name range"
    quit 1
  end
  set trip_upper = "$&v_upper"

  dc vhold $lower_from $lower_to 50u
  let v_lower = -1
  meas dc v_lower when v(xosc.xcore_l)=$&half_vdd fall=1
  if v_lower le 0
    echo "jitter: fine lower trip level not found, $name range"
    quit 1
  end
  set trip_lower = "$&v_lower"

  * ---------------------------------------------------------------------------
  * Charging ramp, TNODE at the upper trip level
  * ---------------------------------------------------------------------------
  alter vhold dc = $trip_upper
  op
  let i_charge = i(vhold)
  let vpg_op   = v(vpg)
  let dis_op   = v(xosc.xcore_dis)
  let out_op   = v(xosc.xcore_h)
  if i_charge le 0 | dis_op gt 0.1 * vdd_c | out_op lt 0.25 * vdd_c | out_op gt 0.75 * vdd_c
    echo "jitter: charging operating point not reached, $name range"
    quit 1
  end
  set current_charge = "$&i_charge"
  set vpg_held       = "$&vpg_op"

  noise v(ramp_noise) vhold dec 20 1 10g 1
  setplot previous
  set file = ramp_{$name}_charge.txt
  wrdata $file onoise_spectrum
  setplot next
  set file = totals_{$name}_charge.txt
  print all > $file

  noise v(xosc.xcore_h) vhold dec 20 1 10g
  setplot previous
  set file = comparator_{$name}_upper.txt
  wrdata $file onoise_spectrum inoise_spectrum

  * ---------------------------------------------------------------------------
  * Discharging ramp, TNODE at the lower trip level
  * ---------------------------------------------------------------------------
  alter vhold dc = $trip_lower
  alter vqb dc = 0
  op
  let i_discharge = -i(vhold)
  let dis_op      = v(xosc.xcore_dis)
  let out_op      = v(xosc.xcore_l)
  if i_discharge le 0 | dis_op lt 0.9 * vdd_c | out_op lt 0.25 * vdd_c | out_op gt 0.75 * vdd_c
    echo "jitter: discharging operating point not reached, $name range"
    quit 1
  end
  set current_discharge = "$&i_discharge"

  noise v(ramp_noise) vhold dec 20 1 10g 1
  setplot previous
  set file = ramp_{$name}_discharge.txt
  wrdata $file onoise_spectrum
  setplot next
  set file = totals_{$name}_discharge.txt
  print all > $file

  noise v(xosc.xcore_l) vhold dec 20 1 10g
  setplot previous
  set file = comparator_{$name}_lower.txt
  wrdata $file onoise_spectrum inoise_spectrum

  * ---------------------------------------------------------------------------
  * Ramp times and slopes, holds open, from a settled transient
  * ---------------------------------------------------------------------------
  alterparam en_dc  = 0
  alterparam r_hold = 1e15
  reset
  set period_case = "$name range, code $code"
  setplot const
  let t_est = $t_est
  .include $ROOT/benches/measure_period.inc

  * DIS is low while TNODE charges
  let t_fall1     = -1
  let t_rise1     = -1
  let t_fall2     = -1
  let vpg_tran    = -1
  meas tran t_fall1 when v(xosc.xcore_dis)=$&half_vdd fall=1 td=$&t_settle
  meas tran t_rise1 when v(xosc.xcore_dis)=$&half_vdd rise=1 td=$&t_fall1
  meas tran t_fall2 when v(xosc.xcore_dis)=$&half_vdd fall=1 td=$&t_rise1
  if t_fall1 le t_settle | t_rise1 le t_fall1 | t_fall2 le t_rise1
    echo "jitter: DIS edges not found after the settling time, $name range"
    quit 1
  end

  * slopes over the last 20 mV before each trip level
  let upper_from   = $trip_upper - 20m
  let lower_from   = $trip_lower + 20m
  let t_upper_from = -1
  let t_upper      = -1
  let t_lower_from = -1
  let t_lower      = -1
  meas tran t_upper_from when v(xosc.tnode)=$&upper_from rise=1 td=$&t_fall1
  meas tran t_upper      when v(xosc.tnode)=$trip_upper rise=1 td=$&t_fall1
  meas tran t_lower_from when v(xosc.tnode)=$&lower_from fall=1 td=$&t_rise1
  meas tran t_lower      when v(xosc.tnode)=$trip_lower fall=1 td=$&t_rise1
  meas tran vpg_tran avg v(vpg) from=$&t_fall1 to=$&t_fall2
  if t_upper le t_upper_from | t_upper_from le t_fall1 | t_lower le t_lower_from | t_lower_from le t_rise1 | vpg_tran le 0
    echo "jitter: TNODE slopes or VPG not measured, $name range"
    quit 1
  end

  * The held operating points must sit on the running bias.
  let vpg_shift_mv = (vpg_tran - $vpg_held) * 1e3
  if abs(vpg_shift_mv) gt 5
    echo "jitter: VPG of the held operating points is off the running bias, $name range"
    quit 1
  end

  let time_charge    = (t_rise1 - t_fall1) * 1e6
  let time_discharge = (t_fall2 - t_rise1) * 1e6
  let period_us      = period * 1e6
  let i_charge_na    = $current_charge * 1e9
  let i_discharge_na = $current_discharge * 1e9
  let slope_up_us    = 20m / (t_upper - t_upper_from) * 1e-6
  let slope_low_us   = 20m / (t_lower - t_lower_from) * 1e-6
  echo "code_{$name} = $code"
  echo "trip_upper_v_{$name} = $trip_upper"
  echo "trip_lower_v_{$name} = $trip_lower"
  echo "current_charge_na_{$name} = $&i_charge_na"
  echo "current_discharge_na_{$name} = $&i_discharge_na"
  echo "time_charge_us_{$name} = $&time_charge"
  echo "time_discharge_us_{$name} = $&time_discharge"
  echo "slope_upper_v_per_us_{$name} = $&slope_up_us"
  echo "slope_lower_v_per_us_{$name} = $&slope_low_us"
  echo "period_us_{$name} = $&period_us"
  echo "vpg_shift_mv_{$name} = $&vpg_shift_mv"
end
.endc
.end
