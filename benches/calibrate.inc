* =============================================================================
* calibrate.inc - whole-circuit calibration, shared by both ranges
* =============================================================================
* The including deck sets range_hi, target_hz, settle_periods, t_max and
* range_late (1 raises RANGE just before the request, 0 with EN).

* -----------------------------------------------------------------------------
* Cells above the leaves
* -----------------------------------------------------------------------------
.include $ROOT/spice/cal_logic_io.spice
.include $ROOT/spice/willow_tick.spice
.include $ROOT/spice/wireload.spice
.model cal_logic_sim d_cosim simulation="$ROOT/build/logic/willow_logic.so"

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The host derives T_int from its 25 MHz clock, so each half of TWIN is a
* whole number of 40 ns ticks.
.param host_tick = 40n
.param edge      = 2n
.param t_target  = {1/target_hz}
.param t_int     = {floor(2*t_target/host_tick+0.5)*host_tick}
.param t_ramp    = 2u
.param t_en      = 5u
.param t_req     = 130u
.param t_twin    = 17.3u
.param t_rng     = {t_en + range_late * (t_req - 100n - t_en)}
.csparam half_vdd     = {vdd/2}
.csparam vdd_c        = {vdd}
.csparam target_c     = {target_hz}
.csparam t_target_c   = {t_target}
.csparam settle_c     = {settle_periods}
.csparam t_max_c      = {t_max}

* -----------------------------------------------------------------------------
* Supply and host
* -----------------------------------------------------------------------------
* A short ramp in place of a DC supply, because the operating point with
* the supply up and EN low fails to converge at slow_cold and fast_hot.
vvdd  vdd   0 pwl(0 0 {t_ramp} {vdd})
vload vddl  0 {vdd}
ven   en_s  0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
vrng  rng_s 0 pwl(0 0 {t_rng} 0 {t_rng+edge} {vdd*range_hi})
vreq  req_s 0 pulse(0 {vdd} {t_req} {edge} {edge} 100n 1)
vtwin twin_s 0 pulse(0 {vdd} {t_twin} {edge} {edge} {t_int-edge} {2*t_int})
ren   en_s   en      1k
rrng  rng_s  range   1k
rreq  req_s  cal_req 1k
rtwin twin_s twin    1k

* -----------------------------------------------------------------------------
* IP and its load
* -----------------------------------------------------------------------------
xdut en range cal_req twin clk trim8 trim7 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 done vdd 0 willow_tick
xclk_load clk_out clk vddl 0 sg13g2_buf_1
cclk clk 0 20f
