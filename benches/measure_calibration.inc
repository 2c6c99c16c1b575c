* =============================================================================
* measure_calibration.inc - calibration figures from one transient
* =============================================================================
* Needs v(clk), v(done), v(cal_req), i(vvdd), v(trim8) .. v(trim0) and the
* csparams half_vdd, vdd_c, target_c, t_target_c, t_max_c and settle_c. Every measure
* starts from -1, so one that fails leaves a value that quits the run.

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present; the logic's
* d_cosim instance would then set the step of the whole analog circuit
set xtrtol=7
save v(clk) v(done) v(cal_req) i(vvdd) v(trim8) v(trim7) v(trim6) v(trim5)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* run to DONE, then long enough to measure
stop when v(done) > $&half_vdd
tran 10n 6m 0 $&t_max_c
let t_stop = time[length(time)-1] + (settle_c + 10) * t_target_c
delete all
stop when time > $&t_stop
resume

* request and done
let t_req  = -1
let t_done = -1
meas tran t_req  when v(cal_req)=$&half_vdd rise=1
meas tran t_done when v(done)=$&half_vdd rise=1
if t_req < 0
  echo "measure_calibration: no CAL_REQ edge"
  quit 1
end
if t_done < t_req
  echo "measure_calibration: DONE did not rise after the request"
  quit 1
end

* clock edges
let clk_high = v(clk) gt half_vdd
let samples  = length(clk_high)
let rising   = (clk_high[1,samples-1] - clk_high[0,samples-2]) gt 0.5
let t_edge   = time[1,samples-1]
let before_req  = mean(rising * (t_edge le t_req)) * (samples - 1)
let before_done = mean(rising * (t_edge le t_done)) * (samples - 1)
let cal_periods = floor(before_done - before_req + 0.5)

* frequency and power over whole periods after the sensing path is off
let first = floor(before_done + 0.5) + settle_c
let last  = first + 8
let t_first = -1
let t_last  = -1
meas tran t_first when v(clk)=$&half_vdd rise=$&first
meas tran t_last  when v(clk)=$&half_vdd rise=$&last
if t_last <= t_first
  echo "measure_calibration: fewer than $&last clock edges"
  quit 1
end
meas tran i_avg avg i(vvdd) from=$&t_first to=$&t_last
let freq = 8 / (t_last - t_first)
let freq_error_pct = (freq / target_c - 1) * 100
let power_uw = -i_avg * vdd_c * 1e6

* trim word
let trim_code = 0
let bit = 8
while bit >= 0
  meas tran trim_level find v(trim$&bit) at=$&t_last
  if trim_level > half_vdd
    let trim_code = trim_code + 2^bit
  end
  let bit = bit - 1
end

echo "freq_hz = $&freq"
echo "freq_error_pct = $&freq_error_pct"
echo "cal_periods = $&cal_periods"
echo "power_uw = $&power_uw"
echo "trim_code = $&trim_code"
quit 0
.endc
