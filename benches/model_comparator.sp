model_comparator - residual offset of repeated comparators after auto-zero
* =============================================================================
* model_comparator.sp - comparator offsets by bisection, one bias
* =============================================================================
* Template filled by scripts/model_bench.py with the comparator instances,
* their count and the number of bisection cycles. Each instance takes its
* own mismatch draw, and all share the bias blocks.

* -----------------------------------------------------------------------------
* Timing: bias start-up as in tdc_null, then fast-range offset cycles
* -----------------------------------------------------------------------------
.param t_en    = 2u
.param t_sen   = 72u
.param t_start = 112u
.param t_quiet = 10u
.param edge    = 2n
.param p_fast  = 3.815u
.param o_az    = 10u
.param o_cycle = {o_az + 3.5 * p_fast}
.param o_cmp   = {t_start + o_az + 2.5 * p_fast}
.param o_stb   = {o_cmp + p_fast / 2}
.param o_read  = {o_stb + p_fast / 2 - 10n}
.param cycles  = @CYCLES@
.param o_end   = {o_read + (cycles - 1) * o_cycle + 10n}

.csparam t_sen   = {t_sen}
.csparam t_start = {t_start}
.csparam t_quiet = {t_quiet}
.csparam o_read  = {o_read}
.csparam o_cycle = {o_cycle}
.csparam o_end   = {o_end}
.csparam cycles  = {cycles}
.csparam vdd_c   = {vdd}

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
cwv1   vb1   0  15f
cwv2   vb2   0  15f

* -----------------------------------------------------------------------------
* Controls, 2 ns edges through 1 k
* -----------------------------------------------------------------------------
* AZ is high from the start, so the operating point has no floating storage
* node, and falls for the compare and strobe of each cycle.
vaz    azs   0  pulse({vdd} 0 {t_start + o_az} {edge} {edge} {o_cycle - o_az - edge} {o_cycle})
vcmp   cmps  0  pulse(0 {vdd} {o_cmp} {edge} {edge} {p_fast / 2 - edge} {o_cycle})
vstb   stbs  0  pulse(0 {vdd} {o_stb} {edge} {edge} {p_fast / 2 - edge} {o_cycle})
raz    azs   az   1k
rcmp   cmps  cmp  1k
rstb   stbs  stb  1k

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* Each INB source steps away from VB1 between cycles by alter. Plate B,
* the comparator input and the stage 1 output carry the wire loads of
* tdc_null.
@COMPARATORS@

.control
set num_threads=1
set numdgt=12
save vpgs vb1 @DECISIONS@

* One transient with a pause before each read, so the bias starts once
let count = @COUNT@
let cycle = 0
while cycle lt cycles
  let t_pause = o_read + cycle * o_cycle + 5n
  stop when time = $&t_pause
  let cycle = cycle + 1
end
let lower = vector(count) * 0 - 4m
let upper = vector(count) * 0 + 4m
let delta = vector(count) * 0
tran 100n $&o_end
.include $ROOT/benches/bias_settled.inc

let cycle = 0
while cycle lt cycles
  let t_read = o_read + cycle * o_cycle
  let index  = 0
  while index lt count
    set tag = "$&index"
    let level = -1
    meas tran level find v(dec{$tag}) at=$&t_read
    if level lt 0
      echo "model_comparator: DEC of comparator $&index was not read in cycle $&cycle"
      quit 1
    end
    if level gt vdd_c / 2
      let lower[index] = delta[index]
    else
      let upper[index] = delta[index]
    end
    let delta[index] = (lower[index] + upper[index]) / 2
    let value = delta[index]
    alter vstep{$tag} dc = $&value
    let index = index + 1
  end
  let cycle = cycle + 1
  if cycle lt cycles
    resume
  end
end

* offsets in mV
let index = 0
while index lt count
  set tag = "$&index"
  let model_offset_{$tag} = delta[index] * 1000
  print model_offset_{$tag}
  let index = index + 1
end
echo "model_comparator: done"
.endc
.end
