* =============================================================================
* guard_osc.sp - oscillator core on the fast range, for the PSP103 guard
* =============================================================================
* The test writes the header (models, cells, .param t_max and t_stop) and
* loads the guard or not through its own .spiceinit.
.param vdd = 1.2
.csparam half_vdd = 0.6
.csparam t_max_c  = {t_max}
.csparam t_stop_c = {t_stop}

vvdd vdd  0 {vdd}

* bias stand-in: 20 nA into a cascoded unit, so the core starts at once
iref  vpg 0   20n
xbm   bm  vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xbc   vpg vpc bm  vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
icas  vpc 0   20n
xbd   vpc vpc vdd vdd sg13_lv_pmos w=0.4u l=30u ng=1 m=1

vrng rng 0 {vdd}
xosc rng 0 0 0 0 0 0 0 0 0 clk vpg vpc vdd 0 osc_trim
xclk_load clk_out clk vdd 0 sg13g2_buf_1
cclk clk 0 20f

.control
set num_threads=1
save v(clk)
tran 10n $&t_stop_c 0 $&t_max_c
let t_a = -1
let t_b = -1
meas tran t_a when v(clk)=$&half_vdd rise=3
meas tran t_b when v(clk)=$&half_vdd rise=8
if t_a < 0 | t_b < 0
  echo "guard_osc: fewer than eight CLK edges"
  quit 1
end
let period_us = (t_b - t_a) / 5 * 1e6
echo "period_us = $&period_us"
quit 0
.endc
.end
