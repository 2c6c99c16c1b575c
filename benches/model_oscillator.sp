model_oscillator - oscillator periods stepped through a trim-code sequence
* =============================================================================
* model_oscillator.sp - periods of a code sequence in one transient
* =============================================================================
* Template filled by scripts/model_bench.py with the ranges, codes and
* expected periods of the steps and the whole periods measured at each.
.csparam half_vdd = {vdd/2}
.csparam vdd_c    = {vdd}

* -----------------------------------------------------------------------------
* Supply, enable and bias
* -----------------------------------------------------------------------------
vvdd vdd  0 {vdd}
ven  en_s 0 pwl(0 0 1u 0 1.002u {vdd})
ren  en_s en 1k
xref en vpg vpc vdd 0 ptat_ref

* -----------------------------------------------------------------------------
* Trim word and range through the pin resistance, stepped by alter
* -----------------------------------------------------------------------------
vrng rng_s 0 pwl(0 0)
vt8  t8_s  0 pwl(0 0)
vt7  t7_s  0 pwl(0 0)
vt6  t6_s  0 pwl(0 0)
vt5  t5_s  0 pwl(0 0)
vt4  t4_s  0 pwl(0 0)
vt3  t3_s  0 pwl(0 0)
vt2  t2_s  0 pwl(0 0)
vt1  t1_s  0 pwl(0 0)
vt0  t0_s  0 pwl(0 0)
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

.control
set num_threads=1
set numdgt=12
save v(clk)

* sequence
* Each list ends in a spare entry, because compose makes a scalar of a
* single value, and a scalar cannot be indexed.
@SEQUENCE@
let wanted = @PERIODS@
let steps  = length(codes) - 1

* The reference settles to 5% within 61 us of EN at every corner
* (ref_startup), as in measure_period.inc.
let t_settle = 80e-6
let t_start  = t_settle

* first levels
let level = ranges[0] * vdd_c
alter vrng pwl = [ 0 $&level ]
foreach bit 0 1 2 3 4 5 6 7 8
  let level = (floor(codes[0] / 2^$bit) % 2) * vdd_c
  alter vt$bit pwl = [ 0 $&level ]
end

* The run pauses every 100 time points. A stop at a given time would add a
* breakpoint, which restarts the integration and moves the edges.
let t_limit = t_settle + 8 * ((wanted + 3) * mean(guesses) + mean(drops * guesses)) * steps

let points  = 100
stop after $&points

* Each step waits for drops + wanted rising edges. The periods up to the
* last dropped edge hold the code change and are not measured.
let k    = 0
let then = 0
tran 10n $&t_limit 0 200n
while k lt steps
  let now = time[length(time) - 1]
  if now le then
    echo "model_oscillator: the transient stopped at $&now s"
    quit 1
  end
  let then  = now
  let rises = drops[k] + wanted
  let last_edge = -1
  meas tran last_edge when v(clk)=$&half_vdd rise=$&rises td=$&t_start
  if last_edge gt t_start
    let rise = 1
    while rise le rises
      let edge = -1
      meas tran edge when v(clk)=$&half_vdd rise=$&rise td=$&t_start
      set step_tag = "$&k"
      set rise_tag = "$&rise"
      let model_edge_{$step_tag}_{$rise_tag} = edge
      print model_edge_{$step_tag}_{$rise_tag}
      let rise = rise + 1
    end
    let range = ranges[k]
    let code  = codes[k]
    let drop  = drops[k]
    echo "model_step $&k $&range $&code $&drop"
    let model_start_{$step_tag} = t_start
    print model_start_{$step_tag}
    let k = k + 1
    if k ge steps
      break
    end

    * next levels, 10 ns ahead of the present time point, with 2 ns edges
    let t_edge  = now + 10e-9
    let t_level = t_edge + 2e-9
    let old = ranges[k - 1] * vdd_c
    let new = ranges[k] * vdd_c
    alter vrng pwl = [ 0 $&old $&t_edge $&old $&t_level $&new ]
    foreach bit 0 1 2 3 4 5 6 7 8
      let old = (floor(codes[k - 1] / 2^$bit) % 2) * vdd_c
      let new = (floor(codes[k] / 2^$bit) % 2) * vdd_c
      alter vt$bit pwl = [ 0 $&old $&t_edge $&old $&t_level $&new ]
    end
    let t_start = t_edge
  end
  * The guesses are those of the slowest locked corner. A clock up to eight
  * times slower is still measured, so a part whose range cannot reach its
  * target gives periods, and only a stopped clock ends the run.
  if now - t_start gt 8 * (drops[k] + wanted + 3) * guesses[k]
    echo "model_oscillator: too few CLK edges at step $&k"
    quit 1
  end
  let points = length(time) + 100
  stop after $&points
  resume
end
echo "model_oscillator: done"
quit 0
.endc
.end
