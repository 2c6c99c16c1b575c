tdc_null - one TDC decision against a bench clock
* =============================================================================
* tdc_null.sp - TDC null error, plate swing and comparator offset
* =============================================================================

* -----------------------------------------------------------------------------
* Sequence parameters
* -----------------------------------------------------------------------------
.param tint    = 61.04u
.param ratio   = 0.98
.param rng     = 0
.param tdc_on  = 1
.param period  = {ratio * tint / 2}
.param edge    = 2n
.param von     = {vdd * tdc_on}
.param voff    = {vdd * (1 - tdc_on)}
.param t_arm   = 2u
.param t_chg   = 5u
.param t_hold  = {t_chg + tint}
.param t_flip  = {t_hold + period / 2}
.param t_cmp   = {t_flip + 2 * period}
.param t_stb   = {t_cmp + period / 2}
.param t_end   = {t_stb + period / 2}

* offset bisection, fast-range timing
.param lower   = -4m
.param upper   = 4m
.param delta   = {(lower + upper) / 2}
.param p_fast  = 3.815u
.param o_hold  = 10u
.param o_cmp   = {o_hold + 2.5 * p_fast}
.param o_stb   = {o_cmp + p_fast / 2}
.param o_end   = {o_stb + p_fast / 2}

.csparam t_chg  = {t_chg}
.csparam t_hold = {t_hold}
.csparam t_stb  = {t_stb}
.csparam t_end  = {t_end}
.csparam o_end  = {o_end}
.csparam delta  = {delta}

* -----------------------------------------------------------------------------
* Supply and bench bias
* -----------------------------------------------------------------------------
vdd   vdd   0  {vdd}

* 20 nA into a cascoded unit, scaled as the PTAT reference it stands in for
bref  vpg   0  i = 20n * (temper + 273.15) / 300.15
xbm   bm    vpg  vdd  vdd  sg13_lv_pmos w=2u l=8u ng=1 m=1
xbc   vpg   vpc  bm   vdd  sg13_lv_pmos w=2u l=2u ng=1 m=1

* cascode bias leg
bcas  vpc   0  i = 20n * (temper + 273.15) / 300.15
xbd   vpc   vpc  vdd  vdd  sg13_lv_pmos w=0.4u l=30u ng=1 m=1

* Taps of a current-fed divider: 1 M and 300 k Thevenin, 10 pF decoupling.
* The decoupling keeps the flip charge on VB1 into the compare phase, so the
* comparator sees the common-mode step that a real divider gives it.
bvb1  vb1s  0  v = 0.5 * (temper + 273.15) / 300.15
rvb1  vb1s  vb1  1meg
cvb1  vb1   0    10p
bvb2  vb2s  0  v = 0.15 * (temper + 273.15) / 300.15
rvb2  vb2s  vb2  300k
cvb2  vb2   0    10p

* -----------------------------------------------------------------------------
* Decision sequence, 2 ns edges through 1 k
* -----------------------------------------------------------------------------
* AZ is high from the start, so the operating point has no floating storage
* node. The clock period sets every edge after the charge.
vsen   sens   0  {von}
vrng   rngs   0  {von * rng}
vrst   rsts   0  pwl(0 {von} {t_arm} {von} {t_arm + edge} 0 {t_stb} 0 {t_stb + edge} {von})
vaz    azs    0  pwl(0 {von} {t_hold} {von} {t_hold + edge} 0)
vchg   chgs   0  pwl(0 0 {t_chg} 0 {t_chg + edge} {von} {t_hold} {von} {t_hold + edge} 0)
vflip  flips  0  pwl(0 0 {t_flip} 0 {t_flip + edge} {von} {t_cmp} {von} {t_cmp + edge} 0)
vcmp   cmps   0  pwl(0 0 {t_cmp} 0 {t_cmp + edge} {von} {t_stb} {von} {t_stb + edge} 0)
vstb   stbs   0  pwl(0 0 {t_stb} 0 {t_stb + edge} {von})
rsen   sens   sen   1k
rrng   rngs   rng   1k
rrst   rsts   rst   1k
raz    azs    az    1k
rchg   chgs   chg   1k
rflip  flips  flip  1k
rcmp   cmps   cmp   1k
rstb   stbs   stb   1k

xtdc  sen rng chg flip cmp rst vpg vpc vb1 vb2 plb vdd 0  tdc
xcmp  sen az cmp stb vb1 plb dec vpg vpc vdd 0  comparator
cdec  dec  0  5f

* -----------------------------------------------------------------------------
* Offset comparator, INB from a stepped source
* -----------------------------------------------------------------------------
vosen  osens  0  {voff}
voaz   oazs   0  pwl(0 {voff} {o_hold} {voff} {o_hold + edge} 0)
vocmp  ocmps  0  pwl(0 0 {o_cmp} 0 {o_cmp + edge} {voff} {o_stb} {voff} {o_stb + edge} 0)
vostb  ostbs  0  pwl(0 0 {o_stb} 0 {o_stb + edge} {voff})
rosen  osens  osen  1k
roaz   oazs   oaz   1k
rocmp  ocmps  ocmp  1k
rostb  ostbs  ostb  1k
binb   inbs   0  v = v(vb1) + delta
rinb   inbs   inb   1k

xoff  osen oaz ocmp ostb vb1 inb odec vpg vpc vdd 0  comparator
codec  odec  0  5f

* The operating point otherwise settles the hold latches at mid-supply.
.ic v(dec)=0 v(odec)=0

* -----------------------------------------------------------------------------
* Estimated wire and bottom-plate loads
* -----------------------------------------------------------------------------
* Each plate carries one 28 um cap_cmim bottom plate (about 9 fF on Metal5)
* and its wiring, and plate B also runs to the comparator. The comparator
* input carries the bottom plate of its storage capacitor.
cwa   xtdc.plate_a  0  12f
cwb   plb           0  15f
cws   xtdc.source   0  3f
cwi   xcmp.input    0  5f
cwo   xcmp.out1     0  2f
cwoi  xoff.input    0  5f
cwoo  xoff.out1     0  2f

.control
set num_threads=1
save vdd plb vb1 dec odec xtdc.plate_a

* -----------------------------------------------------------------------------
* Four decisions: slow range, then fast range, each at 0.98 and 1.02 of T_int/2
* -----------------------------------------------------------------------------
* tran1 and tran2
alterparam rng = 0
alterparam tint = 61.04u
foreach r 0.98 1.02
  alterparam ratio = $r
  reset
  tran 200n $&t_end
  let residue_trace = v(plb) - v(vb1)
  let plate_gap = v(xtdc.plate_a) - v(plb)
  let t_meas = t_stb - 10n
  let t_dec = t_end - 10n
  meas tran residue find residue_trace at=$&t_meas
  meas tran gap_start find plate_gap at=$&t_chg
  meas tran gap_stop find plate_gap at=$&t_hold
  meas tran a_top max v(xtdc.plate_a)
  meas tran b_low min v(plb)
  meas tran dec_level find v(dec) at=$&t_dec
  let decision = dec_level gt v(vdd)[0] / 2
end

* tran3 and tran4
alterparam rng = 1
alterparam tint = 7.63u
foreach r 0.98 1.02
  alterparam ratio = $r
  reset
  tran 50n $&t_end
  let residue_trace = v(plb) - v(vb1)
  let plate_gap = v(xtdc.plate_a) - v(plb)
  let t_meas = t_stb - 10n
  let t_dec = t_end - 10n
  meas tran residue find residue_trace at=$&t_meas
  meas tran gap_start find plate_gap at=$&t_chg
  meas tran gap_stop find plate_gap at=$&t_hold
  meas tran a_top max v(xtdc.plate_a)
  meas tran b_low min v(plb)
  meas tran dec_level find v(dec) at=$&t_dec
  let decision = dec_level gt v(vdd)[0] / 2
end

* -----------------------------------------------------------------------------
* Comparator offset: bisection of the DEC flip point on a stepped INB
* -----------------------------------------------------------------------------
* tran5 to tran13; a flip point at the edge of the +-4 mV bracket fails below
alterparam tdc_on = 0
repeat 9
  reset
  tran 100n $&o_end
  let t_dec = o_end - 10n
  meas tran odec_level find v(odec) at=$&t_dec
  if odec_level gt v(vdd)[0] / 2
    alterparam lower = $&delta
  else
    alterparam upper = $&delta
  end
end
reset

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let zero = 0.98 - tran1.residue * 0.04 / (tran2.residue - tran1.residue)
let null_error = (zero - 1) * 100
let v0 = (tran1.gap_stop - tran1.gap_start) * 1000
let b_min = min(tran1.b_low, tran2.b_low) * 1000
let a_max = max(tran1.a_top, tran2.a_top) * 1000
let dec_fast = tran1.decision
let dec_slow = tran2.decision

let zero_8 = 0.98 - tran3.residue * 0.04 / (tran4.residue - tran3.residue)
let null_error_8 = (zero_8 - 1) * 100
let v0_8 = (tran3.gap_stop - tran3.gap_start) * 1000
let b_min_8 = min(tran3.b_low, tran4.b_low) * 1000
let a_max_8 = max(tran3.a_top, tran4.a_top) * 1000
let dec_fast_8 = tran3.decision
let dec_slow_8 = tran4.decision

let offset = delta * 1000
if abs(offset) gt 3.9
  echo "tdc_null: comparator flip point outside the +-4 mV bracket"
  quit 1
end

echo "null_error_pct = $&null_error"
echo "v0_mv = $&v0"
echo "b_min_mv = $&b_min"
echo "a_max_mv = $&a_max"
echo "dec_fast = $&dec_fast"
echo "dec_slow = $&dec_slow"
echo "fast_range_null_error_pct = $&null_error_8"
echo "fast_range_v0_mv = $&v0_8"
echo "fast_range_b_min_mv = $&b_min_8"
echo "fast_range_a_max_mv = $&a_max_8"
echo "fast_range_dec_fast = $&dec_fast_8"
echo "fast_range_dec_slow = $&dec_slow_8"
echo "offset_mv = $&offset"
.endc

.end
