tdc_null - TDC decisions and comparator offset on the IP's own bias
* =============================================================================
* tdc_null.sp - TDC null error, plate swing and comparator offset
* =============================================================================

* -----------------------------------------------------------------------------
* Bias start-up
* -----------------------------------------------------------------------------
* SEN rises once the reference has settled, as CAL_REQ comes after EN in use.
.param t_en    = 2u
.param t_sen   = 72u
.param t_start = 112u
.param t_quiet = 10u
.param edge    = 2n

* -----------------------------------------------------------------------------
* Decision pair: 0.98 and 1.02 of T_int/2, back to back
* -----------------------------------------------------------------------------
.param tint    = 61.04u
.param rng     = 0
.param tdc_on  = 1
.param von     = {vdd * tdc_on}
.param voff    = {vdd * (1 - tdc_on)}
.param period1 = {0.98 * tint / 2}
.param period2 = {1.02 * tint / 2}

.param arm1    = {t_start + 2u}
.param chg1    = {t_start + 5u}
.param hold1   = {chg1 + tint}
.param flip1   = {hold1 + period1 / 2}
.param cmp1    = {flip1 + 2 * period1}
.param stb1    = {cmp1 + period1 / 2}
.param end1    = {stb1 + period1 / 2}

.param arm2    = {end1 + 2u}
.param chg2    = {end1 + 5u}
.param hold2   = {chg2 + tint}
.param flip2   = {hold2 + period2 / 2}
.param cmp2    = {flip2 + 2 * period2}
.param stb2    = {cmp2 + period2 / 2}
.param end2    = {stb2 + period2 / 2}

* -----------------------------------------------------------------------------
* Offset cycles: fast-range timing, INB stepped between cycles
* -----------------------------------------------------------------------------
.param p_fast  = 3.815u
.param o_az    = 10u
.param o_cycle = {o_az + 3.5 * p_fast}
.param o_cmp   = {t_start + o_az + 2.5 * p_fast}
.param o_stb   = {o_cmp + p_fast / 2}
.param o_read  = {o_stb + p_fast / 2 - 10n}
.param o_end   = {o_read + 8 * o_cycle + 10n}
.param t_free  = {t_sen + 0.5u}
.param r_inb   = {tdc_on ? 1e15 : 1e3}

.csparam t_sen   = {t_sen}
.csparam t_start = {t_start}
.csparam t_quiet = {t_quiet}
.csparam chg1    = {chg1}
.csparam hold1   = {hold1}
.csparam flip1   = {flip1}
.csparam cmp1    = {cmp1}
.csparam stb1    = {stb1}
.csparam end1    = {end1}
.csparam chg2    = {chg2}
.csparam hold2   = {hold2}
.csparam flip2   = {flip2}
.csparam cmp2    = {cmp2}
.csparam stb2    = {stb2}
.csparam end2    = {end2}
.csparam o_read  = {o_read}
.csparam o_cycle = {o_cycle}
.csparam o_end   = {o_end}

* -----------------------------------------------------------------------------
* Supply, enables and bias
* -----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
ven    ens   0  pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
vsen   sens  0  pwl(0 0 {t_sen} 0 {t_sen + edge} {vdd})
ren    ens   en   1k
rsen   sens  sen  1k

xref   en vpg vpc vdd 0  ptat_ref
xsb    sen vpg vpc vpgs vpcs vdd 0  sense_bias
xdiv   sen vpgs vpcs vb1 vb2 vdd 0  bias_divider

* oscillator load on VPG and VPC, as in the divider bench
.subckt unit_source vpg vpc out vdd
XMM mid vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMC out vpc mid vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends

.subckt consumer_bank vpg vpc out vdd
Xunit1 vpg vpc out vdd unit_source
Xunit2 vpg vpc out vdd unit_source
Xunit3 vpg vpc out vdd unit_source
Xunit4 vpg vpc out vdd unit_source
Xunit5 vpg vpc out vdd unit_source
Xunit6 vpg vpc out vdd unit_source
Xunit7 vpg vpc out vdd unit_source
Xunit8 vpg vpc out vdd unit_source
.ends

vload  load  0  0.5
xbank1 vpg vpc load vdd  consumer_bank
xbank2 vpg vpc load vdd  consumer_bank
xbank3 vpg vpc load vdd  consumer_bank

* -----------------------------------------------------------------------------
* Controls, 2 ns edges through 1 k
* -----------------------------------------------------------------------------
* Each control is the sum of the decision pair's source, live when tdc_on is
* 1, and the offset cycles' source, live when it is 0. AZ and RST are high
* from the start, so the operating point has no floating storage node.
vrng   rngs  0  {vdd * rng}

vrst   rsts  rsto  pwl(0 {von} {arm1} {von} {arm1 + edge} 0 {stb1} 0 {stb1 + edge} {von}
+                      {arm2} {von} {arm2 + edge} 0 {stb2} 0 {stb2 + edge} {von})
vaz    azs   azo   pwl(0 {von} {hold1} {von} {hold1 + edge} 0 {end1} 0 {end1 + edge} {von}
+                      {hold2} {von} {hold2 + edge} 0)
vchg   chgs  0     pwl(0 0 {chg1} 0 {chg1 + edge} {von} {hold1} {von} {hold1 + edge} 0
+                      {chg2} 0 {chg2 + edge} {von} {hold2} {von} {hold2 + edge} 0)
vflip  flips flipo pwl(0 0 {flip1} 0 {flip1 + edge} {von} {cmp1} {von} {cmp1 + edge} 0
+                      {flip2} 0 {flip2 + edge} {von} {cmp2} {von} {cmp2 + edge} 0)
vcmp   cmps  cmpo  pwl(0 0 {cmp1} 0 {cmp1 + edge} {von} {stb1} {von} {stb1 + edge} 0
+                      {cmp2} 0 {cmp2 + edge} {von} {stb2} {von} {stb2 + edge} 0)
vstb   stbs  stbo  pwl(0 0 {stb1} 0 {stb1 + edge} {von} {end1} {von} {end1 + edge} 0
+                      {stb2} 0 {stb2 + edge} {von})

* One FLIP pulse after SEN rises frees plate B for the whole offset run, and
* RST stays low, so the INB source never drives against the VB2 park switch.
vorst  rsto  0  pwl(0 {voff} {t_sen - 1u} {voff} {t_sen - 1u + edge} 0)
voaz   azo   0  pulse({voff} 0 {t_start + o_az} {edge} {edge} {o_cycle - o_az - edge} {o_cycle})
voflip flipo 0  pwl(0 0 {t_free} 0 {t_free + edge} {voff} {t_free + 0.5u} {voff}
+                   {t_free + 0.5u + edge} 0)
vocmp  cmpo  0  pulse(0 {voff} {o_cmp} {edge} {edge} {p_fast / 2 - edge} {o_cycle})
vostb  stbo  0  pulse(0 {voff} {o_stb} {edge} {edge} {p_fast / 2 - edge} {o_cycle})

rrng   rngs  rng   1k
rrst   rsts  rst   1k
raz    azs   az    1k
rchg   chgs  chg   1k
rflip  flips flip  1k
rcmp   cmps  cmp   1k
rstb   stbs  stb   1k

* -----------------------------------------------------------------------------
* Converter and comparator, connected as in the top level
* -----------------------------------------------------------------------------
xtdc   sen rng chg flip cmp rst vpgs vpcs vb1 vb2 plb vdd 0  tdc
xcmp   sen az cmp stb vb1 plb dec vpgs vpcs vdd 0  comparator
cdec   dec  0  5f

* INB source of the offset cycles, stepped between cycles by alter. In the
* decision pair it sits behind 1e15 Ohm, which leaves plate B to the converter.
vstep  step  0  0
binb   inbs  0  v = v(vb1) + v(step)
rinb   inbs  plb  {r_inb}

* The operating point otherwise settles the hold latch at mid-supply.
.ic v(dec)=0

* -----------------------------------------------------------------------------
* Estimated wire and bottom-plate loads
* -----------------------------------------------------------------------------
* Each plate carries one 28 um cap_cmim bottom plate (about 9 fF on Metal5)
* and its wiring, and plate B also runs to the comparator. The comparator
* input carries the bottom plate of its storage capacitor.
cwa    xtdc.plate_a  0  12f
cwb    plb           0  15f
cws    xtdc.source   0  3f
cwi    xcmp.input    0  5f
cwo    xcmp.out1     0  2f
cwv1   vb1           0  15f
cwv2   vb2           0  15f

.control
set num_threads=1
save vdd vpgs vb1 plb dec xtdc.plate_a

* -----------------------------------------------------------------------------
* Decision pairs: slow range (tran1), then fast range (tran2)
* -----------------------------------------------------------------------------
foreach fast 0 1
  alterparam rng = $fast
  if $fast eq 0
    alterparam tint = 61.04u
    reset
    tran 200n $&end2
  else
    alterparam tint = 7.63u
    reset
    tran 100n $&end2
  end
  .include $ROOT/benches/bias_settled.inc

  let residue_trace = v(plb) - v(vb1)
  let plate_gap     = v(xtdc.plate_a) - v(plb)
  foreach k 1 2
    let t_chg  = chg$k
    let t_hold = hold$k
    let t_flip = flip$k
    let t_cmp  = cmp$k
    let t_meas = stb$k - 10n
    let t_end  = end$k
    let t_dec  = end$k - 10n
    let residue$k   = -1
    let gap_start$k = -1
    let gap_stop$k  = -1
    let dec_level$k = -1
    let vb1_flip$k  = -1
    meas tran residue$k   find residue_trace at=$&t_meas
    meas tran gap_start$k find plate_gap at=$&t_chg
    meas tran gap_stop$k  find plate_gap at=$&t_hold
    meas tran dec_level$k find v(dec) at=$&t_dec
    meas tran vb1_flip$k  find v(vb1) at=$&t_flip
    meas tran a_top$k     max v(xtdc.plate_a) from=$&t_chg to=$&t_end
    meas tran b_low$k     min v(plb) from=$&t_chg to=$&t_end
    meas tran vb1_peak$k  max v(vb1) from=$&t_flip to=$&t_cmp
  end
end

* -----------------------------------------------------------------------------
* Comparator offset: bisection of the DEC flip point on a stepped INB (tran3)
* -----------------------------------------------------------------------------
* One transient with a pause before each strobe ends, so the bias starts once
alterparam tdc_on = 0
alterparam rng = 1
reset
let cycle = 0
while cycle lt 8
  let t_pause = o_read + cycle * o_cycle + 5n
  stop when time = $&t_pause
  let cycle = cycle + 1
end
tran 100n $&o_end
.include $ROOT/benches/bias_settled.inc
let lower = -4m
let upper = 4m
let delta = 0
let cycle = 0
while cycle lt 9
  let t_read = o_read + cycle * o_cycle
  let odec_level = -1
  meas tran odec_level find v(dec) at=$&t_read
  if odec_level lt 0
    echo "tdc_null: DEC was not read in offset cycle $&cycle"
    quit 1
  end
  if odec_level gt v(vdd)[0] / 2
    let lower = delta
  else
    let upper = delta
  end
  let delta = (lower + upper) / 2
  let cycle = cycle + 1
  if cycle lt 9
    alter vstep dc = $&delta
    resume
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
if tran1.dec_level1 lt 0 | tran1.dec_level2 lt 0 | tran2.dec_level1 lt 0 | tran2.dec_level2 lt 0
  echo "tdc_null: a decision was not read"
  quit 1
end
if tran1.gap_start1 eq -1 | tran1.gap_stop1 eq -1 | tran2.gap_start1 eq -1 | tran2.gap_stop1 eq -1
  echo "tdc_null: a plate gap was not measured"
  quit 1
end

let zero = 0.98 - tran1.residue1 * 0.04 / (tran1.residue2 - tran1.residue1)
let null_error = (zero - 1) * 100
let v0 = (tran1.gap_stop1 - tran1.gap_start1) * 1000
let b_min = min(tran1.b_low1, tran1.b_low2) * 1000
let a_max = max(tran1.a_top1, tran1.a_top2) * 1000
let dec_fast = tran1.dec_level1 gt vdd[0] / 2
let dec_slow = tran1.dec_level2 gt vdd[0] / 2
let vb1_lift = (tran1.vb1_peak1 - tran1.vb1_flip1) * 1000

let zero_8 = 0.98 - tran2.residue1 * 0.04 / (tran2.residue2 - tran2.residue1)
let null_error_8 = (zero_8 - 1) * 100
let v0_8 = (tran2.gap_stop1 - tran2.gap_start1) * 1000
let b_min_8 = min(tran2.b_low1, tran2.b_low2) * 1000
let a_max_8 = max(tran2.a_top1, tran2.a_top2) * 1000
let dec_fast_8 = tran2.dec_level1 gt vdd[0] / 2
let dec_slow_8 = tran2.dec_level2 gt vdd[0] / 2
let vb1_lift_8 = (tran2.vb1_peak1 - tran2.vb1_flip1) * 1000

let offset = delta * 1000
if abs(offset) gt 3.9
  echo "tdc_null: comparator flip point outside the +-4 mV bracket"
  quit 1
end

let vpgs_settle = max(tran1.vpgs_settle_us, max(tran2.vpgs_settle_us, vpgs_settle_us))
let vb1_settle = max(tran1.vb1_settle_us, max(tran2.vb1_settle_us, vb1_settle_us))

echo "null_error_pct = $&null_error"
echo "v0_mv = $&v0"
echo "b_min_mv = $&b_min"
echo "a_max_mv = $&a_max"
echo "dec_fast = $&dec_fast"
echo "dec_slow = $&dec_slow"
echo "vb1_lift_mv = $&vb1_lift"
echo "fast_range_null_error_pct = $&null_error_8"
echo "fast_range_v0_mv = $&v0_8"
echo "fast_range_b_min_mv = $&b_min_8"
echo "fast_range_a_max_mv = $&a_max_8"
echo "fast_range_dec_fast = $&dec_fast_8"
echo "fast_range_dec_slow = $&dec_slow_8"
echo "fast_range_vb1_lift_mv = $&vb1_lift_8"
echo "offset_mv = $&offset"
echo "vpgs_settle_us = $&vpgs_settle"
echo "vb1_settle_us = $&vb1_settle"
.endc

.end
