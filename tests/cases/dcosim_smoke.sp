dcosim smoke test - one calibration of cal_logic_io on the fast-range timing

* =============================================================================
* dcosim_smoke.sp - one calibration through the d_cosim wrapper
* =============================================================================
* Run from the repository root after the logic library is built.

* -----------------------------------------------------------------------------
* Models and cells
* -----------------------------------------------------------------------------
.param vdd = 1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/cal_logic_io.spice
.model cal_logic_sim d_cosim simulation="build/logic/willow_logic.so"

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
.param target = 3.8147u
.param tclk   = 3.9u
.param edge   = 2n
.param code_boundary = 346
.csparam half_vdd = {vdd/2}
.csparam t_int    = {2*target}
.csparam t_clk    = {tclk}

* -----------------------------------------------------------------------------
* Bench sources
* -----------------------------------------------------------------------------
vvdd VDD 0 {vdd}
vvss VSS 0 0

ven   en_s    0 pwl(0 0 1u 0 {1u+edge} {vdd})
vrng  rng_s   0 {vdd}
vreq  req_s   0 pulse(0 {vdd} 6u {edge} {edge} 20n 1)
vtwin twin_s  0 pulse(0 {vdd} 1.3u {edge} {edge} {2*target-edge} {4*target})
vclk  clk_s   0 pulse(0 {vdd} 0.7u {edge} {edge} {tclk/2-edge} {tclk})

* host answers fast while the trim word is below the boundary
bdec dec_s 0 v = {vdd} * (((v(trim8) > {vdd/2}) * 256 + (v(trim7) > {vdd/2}) * 128
+ + (v(trim6) > {vdd/2}) * 64 + (v(trim5) > {vdd/2}) * 32 + (v(trim4) > {vdd/2}) * 16
+ + (v(trim3) > {vdd/2}) * 8 + (v(trim2) > {vdd/2}) * 4 + (v(trim1) > {vdd/2}) * 2
+ + (v(trim0) > {vdd/2})) < {code_boundary})

ren   en_s    en      1k
rrng  rng_s   range   1k
rreq  req_s   cal_req 1k
rtwin twin_s  twin    1k
rclk  clk_s   clk     1k
rdec  dec_s   dec     1k
cdec  dec     0       1p

* -----------------------------------------------------------------------------
* Logic under test
* -----------------------------------------------------------------------------
xlogic en range cal_req twin clk dec
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ done sen chg flip cmp rst az stb VDD VSS cal_logic_io

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
save v(clk) v(cal_req) v(done) v(sen) v(chg) v(flip)
+ v(trim8) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 200n 250u

* edges
meas tran t_clk0   when v(clk)=$&half_vdd rise=1
meas tran t_req    when v(cal_req)=$&half_vdd rise=1
meas tran t_done   when v(done)=$&half_vdd rise=1
meas tran chg_len  trig v(chg) val=$&half_vdd rise=1 targ v(chg) val=$&half_vdd fall=1
meas tran flip_len trig v(flip) val=$&half_vdd rise=1 targ v(flip) val=$&half_vdd fall=1
meas tran sen_end  find v(sen) at=245u
meas tran done_end find v(done) at=245u

* final trim word
let trim_code = 0
let bit = 8
while bit >= 0
  meas tran trim_level find v(trim$&bit) at=245u
  if trim_level > half_vdd
    let trim_code = trim_code + 2^bit
  end
  let bit = bit - 1
end

* figures
let cal_periods = floor((t_done - t_clk0) / t_clk) - floor((t_req - t_clk0) / t_clk)
let chg_error_ns = (chg_len - t_int) * 1e9
let flip_error_ns = (flip_len - 2 * t_clk) * 1e9
echo "trim_code = $&trim_code"
echo "cal_periods = $&cal_periods"
echo "chg_error_ns = $&chg_error_ns"
echo "flip_error_ns = $&flip_error_ns"
echo "done_end = $&done_end"
echo "sen_end = $&sen_end"

* verdict
let failures = 0
if trim_code <> 345
  let failures = failures + 1
end
if cal_periods > 96
  let failures = failures + 1
end
if abs(chg_error_ns) > 10
  let failures = failures + 1
end
if abs(flip_error_ns) > 10
  let failures = failures + 1
end
if done_end < half_vdd
  let failures = failures + 1
end
if sen_end > half_vdd
  let failures = failures + 1
end
echo "smoke_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
