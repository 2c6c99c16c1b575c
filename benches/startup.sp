startup - whole circuit from a 100 us supply ramp on both ranges
* =============================================================================
* startup.sp - oscillation start after the supply ramp
* =============================================================================
.include $ROOT/spice/cal_logic_io.spice
.include $ROOT/spice/willow_tick.spice
.include $ROOT/spice/wireload.spice
.model cal_logic_sim d_cosim simulation="$ROOT/build/logic/willow_logic.so"

.param edge   = 2n
.param t_ramp = 100u
.param t_en   = 110u
.param t_max  = 200n
.csparam half_vdd = {vdd/2}
.csparam vdd_c    = {vdd}
.csparam t_ramp_c = {t_ramp}
.csparam t_max_c  = {t_max}

* -----------------------------------------------------------------------------
* Supply and host
* -----------------------------------------------------------------------------
vvdd  vdd   0 pwl(0 0 {t_ramp} {vdd})
vload vddl  0 {vdd}
ven   en_s  0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
vrng  rng_s 0 0
ren   en_s  en      1k
rrng  rng_s range   1k
rreq  cal_req 0     1k
rtwin twin    0     1k

* -----------------------------------------------------------------------------
* IP and its load
* -----------------------------------------------------------------------------
xdut en range cal_req twin clk trim8 trim7 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 done vdd 0 willow_tick
xclk_load clk_out clk vddl 0 sg13g2_buf_1
cclk clk 0 20f

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present; the logic's
* d_cosim instance would then set the step of the whole analog circuit
set xtrtol=7
save v(clk)

* run each range until its twelfth CLK edge, in pieces
* The start is the first of ten periods within 5% of the tenth. A run that
* has no twelfth edge by t_give_up ends the bench with an error.
let t_give_up = 1.3e-3
let range_hi = 0
while range_hi <= 1
  if range_hi = 0
    alter vrng pwl = [ 0 0 ]
    let t_piece = 200e-6
  else
    alter vrng pwl = [ 0 0 110u 0 110.002u $&vdd_c ]
    let t_piece = 50e-6
  end
  let t_stop = t_ramp_c + 2 * t_piece
  stop when time > $&t_stop
  tran 10n $&t_give_up 0 $&t_max_c
  let t_last = -1
  meas tran t_last when v(clk)=$&half_vdd rise=12
  while t_last < 0
    if t_stop >= t_give_up
      echo "startup: fewer than twelve CLK edges by $&t_give_up s"
      quit 1
    end
    let t_stop = t_stop + t_piece
    delete all
    stop when time > $&t_stop
    resume
    meas tran t_last when v(clk)=$&half_vdd rise=12
  end
  delete all
  let t_prev = -1
  meas tran t_prev when v(clk)=$&half_vdd rise=11
  let settled = t_last - t_prev
  let k = 1
  let t_start = -1
  while k <= 10
    let k1 = k + 1
    let t_k  = -1
    let t_k1 = -1
    meas tran t_k  when v(clk)=$&half_vdd rise=$&k
    meas tran t_k1 when v(clk)=$&half_vdd rise=$&k1
    if t_k < 0 | t_k1 < 0 | t_prev < 0
      echo "startup: a CLK edge measure failed"
      quit 1
    end
    if abs((t_k1 - t_k) / settled - 1) < 0.05
      let t_start = (t_k - t_ramp_c) * 1e6
      break
    end
    let k = k + 1
  end
  if t_start < 0
    echo "startup: no settled period within ten edges"
    quit 1
  end
  if range_hi = 0
    echo "t_start_slow_us = $&t_start"
  else
    echo "t_start_fast_us = $&t_start"
  end
  let range_hi = range_hi + 1
end
.endc
.end
