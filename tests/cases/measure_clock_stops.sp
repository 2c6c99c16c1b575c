measure_clock_stops - the clock stops at DONE, so the measure must fail
* =============================================================================
* measure_clock_stops.sp - too few clock edges after DONE
* =============================================================================
.param vdd = 1.2
.csparam half_vdd   = 0.6
.csparam vdd_c      = 1.2
.csparam target_c   = 32768
.csparam t_target_c = 30.5176u
.csparam t_max_c    = 100n
.csparam settle_c   = 2

vvdd    vdd     0 1.2
rload   vdd     0 6meg
vclk    clk     0 pulse(0 1.2 5u 2n 2n 9u 30u 70)
vreq    cal_req 0 pulse(0 1.2 100.5u 2n 2n 100n 1)
vdone   done    0 pwl(0 0 2117u 0 2117.002u 1.2)
vt8     trim8   0 0
vt7     trim7   0 0
vt6     trim6   0 0
vt5     trim5   0 0
vt4     trim4   0 0
vt3     trim3   0 0
vt2     trim2   0 0
vt1     trim1   0 0
vt0     trim0   0 0

.include ../../benches/measure_calibration.inc
.end
