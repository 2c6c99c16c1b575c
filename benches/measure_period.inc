* =============================================================================
* measure_period.inc - CLK period after the bias has settled
* =============================================================================
* Included in a bench's control loop after reset. Needs v(clk) saved, the
* csparam half_vdd, the vector t_est (expected period in s) and the variable
* period_case, which names the run in an error. Leaves the mean period in
* seconds in the vector period and 0 in period_failed, or on a failure quits
* with status 1, unless the variable period_mark is set, in which case it
* leaves period at 0 and period_failed at 1.

* The reference settles to 5% within 61 us of EN at every corner
* (ref_startup). The steady-period check below catches a slower part.
let t_settle = 80e-6

* Five estimated periods leave three whole periods for a clock 25% slower
* than the estimate, whatever its phase at the settling time.
let t_stop = t_settle + 5 * t_est
tran 10n $&t_stop 0 200n

* edges after the settling time
let t_first  = -1
let t_second = -1
let t_last   = -1
meas tran t_first  when v(clk)=$&half_vdd rise=1    td=$&t_settle
meas tran t_second when v(clk)=$&half_vdd rise=2    td=$&t_settle
meas tran t_last   when v(clk)=$&half_vdd rise=last td=$&t_settle

* whole periods from the first edge to the last
let period        = 0
let period_failed = 1
if t_first lt 0 | t_second le t_first | t_last le t_first
  echo "measure_period: fewer than two CLK edges after the settling time, $period_case"
else
  let periods = floor((t_last - t_first) / (t_second - t_first) + 0.5)
  if periods lt 3
    echo "measure_period: fewer than three whole CLK periods after the settling time, $period_case"
  else
    let period = (t_last - t_first) / periods

    * A first period more than 0.1% from the mean means that the bias had
    * not settled or that CLK missed or doubled an edge.
    if abs((t_second - t_first) / period - 1) gt 1e-3
      echo "measure_period: CLK period not steady after the settling time, $period_case"
      let period = 0
    else
      let period_failed = 0
    end
  end
end

* A bench that judges a row sets period_mark and prints a failing figure
* itself, so a stopped oscillator fails the row rather than voiding the run.
if period_failed
  if $?period_mark = 0
    quit 1
  end
end
