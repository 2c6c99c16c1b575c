range_step - bias steps and periods at RANGE edges with the oscillator running
* =============================================================================
* range_step.sp - RANGE edges on a settled, running oscillator
* =============================================================================
.param t_rise = 220u
.param t_fall = 370u
.param t_stop = 560u
.param edge   = 2n

.csparam half_vdd = {vdd/2}
.csparam t_rise   = {t_rise}
.csparam t_fall   = {t_fall}
.csparam t_stop   = {t_stop}

* -----------------------------------------------------------------------------
* Supply, enable and bias
* -----------------------------------------------------------------------------
vvdd vdd  0 {vdd}
ven  en_s 0 pwl(0 0 1u 0 {1u + edge} {vdd})
ren  en_s en 1k
xref en vpg vpc vdd 0 ptat_ref

* -----------------------------------------------------------------------------
* Trim word 255 and the range edges through the pin resistance
* -----------------------------------------------------------------------------
vrng rng_s 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vdd} {t_fall} {vdd} {t_fall + edge} 0)
rrng rng_s rng 1k
vhi  hi_s  0 {vdd}
rhi  hi_s  hi  1k

* -----------------------------------------------------------------------------
* Core and its load
* -----------------------------------------------------------------------------
xosc rng 0 hi hi hi hi hi hi hi hi clk vpg vpc vdd 0 osc_trim
xclk_load clk_out clk vdd 0 sg13g2_buf_1
cclk clk 0 20f

.control
set num_threads=1
save v(clk) v(vpg) v(xosc.xcore_vng)
tran 10n $&t_stop 0 200n

* A measure that fails keeps the preset, and the run stops with an error.
let failed = 0

* settled slow period, after the bias has settled and before the rise
let s1 = -1
let s2 = -1
meas tran s1 when v(clk)=$&half_vdd rise=1 td=100u
meas tran s2 when v(clk)=$&half_vdd rise=2 td=100u
if s1 < 0 | s2 < 0 | s2 > $&t_rise
  let failed = 1
end
let slow_settled = s2 - s1

* settled fast period, the last three before the fall
let f1 = -1
let f4 = -1
let t_late = t_fall - 30e-6
meas tran f1 when v(clk)=$&half_vdd rise=1 td=$&t_late
meas tran f4 when v(clk)=$&half_vdd rise=4 td=$&t_late
if f1 < 0 | f4 < 0 | f4 > $&t_fall
  let failed = 1
end
let fast_settled = (f4 - f1) / 3

* first and second whole periods after each edge
foreach falling 0 1
  if $falling = 0
    set name = rise
    let t_edge = t_rise
    let settled = fast_settled
  else
    set name = fall
    let t_edge = t_fall
    let settled = slow_settled
  end
  let e1 = -1
  let e2 = -1
  let e3 = -1
  meas tran e1 when v(clk)=$&half_vdd rise=1 td=$&t_edge
  meas tran e2 when v(clk)=$&half_vdd rise=2 td=$&t_edge
  meas tran e3 when v(clk)=$&half_vdd rise=3 td=$&t_edge
  if e1 < 0 | e2 < 0 | e3 < 0
    let failed = 1
  end
  let first_pct  = ((e2 - e1) / settled - 1) * 100
  let second_pct = ((e3 - e2) / settled - 1) * 100
  echo "period_{$name}_first_pct = $&first_pct"
  echo "period_{$name}_second_pct = $&second_pct"

  * largest excursion of each bias line in the 30 us after the edge
  let t_before = t_edge - 0.2e-6
  let t_after  = t_edge + 30e-6
  foreach line 0 1
    if $line = 0
      set node = vpg
      set probe = v(vpg)
    else
      set node = vng
      set probe = v(xosc.xcore_vng)
    end
    let v0 = -10
    let vmax = -10
    let vmin = -10
    meas tran v0 find $probe at=$&t_before
    meas tran vmax max $probe from=$&t_edge to=$&t_after
    meas tran vmin min $probe from=$&t_edge to=$&t_after
    if v0 < -1 | vmax < -1 | vmin < -1
      let failed = 1
    end
    let up = vmax - v0
    let down = vmin - v0
    if abs(up) > abs(down)
      let step_mv = up * 1e3
    else
      let step_mv = down * 1e3
    end
    echo "{$node}_step_{$name}_mv = $&step_mv"
  end
end

let slow_us = slow_settled * 1e6
let fast_us = fast_settled * 1e6
echo "period_slow_settled_us = $&slow_us"
echo "period_fast_settled_us = $&fast_us"

if failed > 0
  echo "range_step: a measure failed"
  quit 1
end
.endc
.end
