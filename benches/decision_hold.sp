decision_hold - comparator decisions held through a long strobe, 32.768 kHz range
* =============================================================================
* decision_hold.sp - decision held until sampled, both residue signs
* =============================================================================

* -----------------------------------------------------------------------------
* Bias start-up
* -----------------------------------------------------------------------------
.param t_en    = 2u
.param t_sen   = 72u
.param t_start = 112u
.param t_quiet = 10u
.param edge    = 2n

* -----------------------------------------------------------------------------
* Decisions: discharge periods against T_int/2, residues of both signs
* -----------------------------------------------------------------------------
* The residue is about V0 (f - 1): 5, 33 and 103 mV at fast_hot, where V0 is
* near 540 mV. The strobe lasts half the longest period at TRIM = 511 over
* the corners (73.3 us at slow_cold), and DEC is sampled 10 ns before it ends.
.param tint     = 61.04u
.param t_strobe = 37u
.param frame    = 216u
.param f1 = 0.81
.param f2 = 1.19
.param f3 = 0.94
.param f4 = 1.06
.param f5 = 0.99
.param f6 = 1.01

.func per(k)  {tint / 2 * (k == 1 ? f1 : k == 2 ? f2 : k == 3 ? f3 :
+                           k == 4 ? f4 : k == 5 ? f5 : f6)}
.func chg(k)  {t_start + (k - 1) * frame + 5u}
.func hold(k) {chg(k) + tint}
.func flip(k) {hold(k) + per(k) / 2}
.func cmp(k)  {flip(k) + 2 * per(k)}
.func stb(k)  {cmp(k) + per(k) / 2}
.func fin(k)  {stb(k) + t_strobe}

.csparam t_sen   = {t_sen}
.csparam t_start = {t_start}
.csparam t_quiet = {t_quiet}
.csparam t_stop  = {fin(6) + 1u}
.csparam stb1 = {stb(1)}
.csparam stb2 = {stb(2)}
.csparam stb3 = {stb(3)}
.csparam stb4 = {stb(4)}
.csparam stb5 = {stb(5)}
.csparam stb6 = {stb(6)}
.csparam fin1 = {fin(1)}
.csparam fin2 = {fin(2)}
.csparam fin3 = {fin(3)}
.csparam fin4 = {fin(4)}
.csparam fin5 = {fin(5)}
.csparam fin6 = {fin(6)}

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
* Controls as the logic drives them, 2 ns edges through 1 k
* -----------------------------------------------------------------------------
* RST is high until the first arming and during each strobe, AZ from each
* strobe's end to the next window's end, CMP from the second discharge edge
* to the strobe.
vrng   rngs  0  0
vrst   rsts  0  pwl(0 {vdd} {t_start + 2u} {vdd} {t_start + 2u + edge} 0
+ {stb(1)} 0 {stb(1) + edge} {vdd} {fin(1)} {vdd} {fin(1) + edge} 0
+ {stb(2)} 0 {stb(2) + edge} {vdd} {fin(2)} {vdd} {fin(2) + edge} 0
+ {stb(3)} 0 {stb(3) + edge} {vdd} {fin(3)} {vdd} {fin(3) + edge} 0
+ {stb(4)} 0 {stb(4) + edge} {vdd} {fin(4)} {vdd} {fin(4) + edge} 0
+ {stb(5)} 0 {stb(5) + edge} {vdd} {fin(5)} {vdd} {fin(5) + edge} 0
+ {stb(6)} 0 {stb(6) + edge} {vdd} {fin(6)} {vdd} {fin(6) + edge} 0)
vaz    azs   0  pwl(0 {vdd} {hold(1)} {vdd} {hold(1) + edge} 0
+ {fin(1)} 0 {fin(1) + edge} {vdd} {hold(2)} {vdd} {hold(2) + edge} 0
+ {fin(2)} 0 {fin(2) + edge} {vdd} {hold(3)} {vdd} {hold(3) + edge} 0
+ {fin(3)} 0 {fin(3) + edge} {vdd} {hold(4)} {vdd} {hold(4) + edge} 0
+ {fin(4)} 0 {fin(4) + edge} {vdd} {hold(5)} {vdd} {hold(5) + edge} 0
+ {fin(5)} 0 {fin(5) + edge} {vdd} {hold(6)} {vdd} {hold(6) + edge} 0
+ {fin(6)} 0 {fin(6) + edge} {vdd})
vchg   chgs  0  pwl(0 0
+ {chg(1)} 0 {chg(1) + edge} {vdd} {hold(1)} {vdd} {hold(1) + edge} 0
+ {chg(2)} 0 {chg(2) + edge} {vdd} {hold(2)} {vdd} {hold(2) + edge} 0
+ {chg(3)} 0 {chg(3) + edge} {vdd} {hold(3)} {vdd} {hold(3) + edge} 0
+ {chg(4)} 0 {chg(4) + edge} {vdd} {hold(4)} {vdd} {hold(4) + edge} 0
+ {chg(5)} 0 {chg(5) + edge} {vdd} {hold(5)} {vdd} {hold(5) + edge} 0
+ {chg(6)} 0 {chg(6) + edge} {vdd} {hold(6)} {vdd} {hold(6) + edge} 0)
vflip  flips 0  pwl(0 0
+ {flip(1)} 0 {flip(1) + edge} {vdd} {cmp(1)} {vdd} {cmp(1) + edge} 0
+ {flip(2)} 0 {flip(2) + edge} {vdd} {cmp(2)} {vdd} {cmp(2) + edge} 0
+ {flip(3)} 0 {flip(3) + edge} {vdd} {cmp(3)} {vdd} {cmp(3) + edge} 0
+ {flip(4)} 0 {flip(4) + edge} {vdd} {cmp(4)} {vdd} {cmp(4) + edge} 0
+ {flip(5)} 0 {flip(5) + edge} {vdd} {cmp(5)} {vdd} {cmp(5) + edge} 0
+ {flip(6)} 0 {flip(6) + edge} {vdd} {cmp(6)} {vdd} {cmp(6) + edge} 0)
vcmp   cmps  0  pwl(0 0
+ {cmp(1)} 0 {cmp(1) + edge} {vdd} {stb(1)} {vdd} {stb(1) + edge} 0
+ {cmp(2)} 0 {cmp(2) + edge} {vdd} {stb(2)} {vdd} {stb(2) + edge} 0
+ {cmp(3)} 0 {cmp(3) + edge} {vdd} {stb(3)} {vdd} {stb(3) + edge} 0
+ {cmp(4)} 0 {cmp(4) + edge} {vdd} {stb(4)} {vdd} {stb(4) + edge} 0
+ {cmp(5)} 0 {cmp(5) + edge} {vdd} {stb(5)} {vdd} {stb(5) + edge} 0
+ {cmp(6)} 0 {cmp(6) + edge} {vdd} {stb(6)} {vdd} {stb(6) + edge} 0)
vstb   stbs  0  pwl(0 0
+ {stb(1)} 0 {stb(1) + edge} {vdd} {fin(1)} {vdd} {fin(1) + edge} 0
+ {stb(2)} 0 {stb(2) + edge} {vdd} {fin(2)} {vdd} {fin(2) + edge} 0
+ {stb(3)} 0 {stb(3) + edge} {vdd} {fin(3)} {vdd} {fin(3) + edge} 0
+ {stb(4)} 0 {stb(4) + edge} {vdd} {fin(4)} {vdd} {fin(4) + edge} 0
+ {stb(5)} 0 {stb(5) + edge} {vdd} {fin(5)} {vdd} {fin(5) + edge} 0
+ {stb(6)} 0 {stb(6) + edge} {vdd} {fin(6)} {vdd} {fin(6) + edge} 0)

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
xdload dec_b dec vdd 0  sg13g2_buf_1

* The operating point otherwise settles the hold latch at mid-supply.
.ic v(dec)=0

* -----------------------------------------------------------------------------
* Estimated wire and bottom-plate loads, as in tdc_null
* -----------------------------------------------------------------------------
cwa    xtdc.plate_a  0  12f
cwb    plb           0  15f
cws    xtdc.source   0  3f
cwi    xcmp.input    0  5f
cwo    xcmp.out1     0  2f
cwd    dec           0  5f
cwv1   vb1           0  15f
cwv2   vb2           0  15f

.control
set num_threads=1
save vdd vpgs vb1 plb dec xcmp.decide_s xcmp.decide_r
tran 200n $&t_stop
.include $ROOT/benches/bias_settled.inc
.include $ROOT/benches/measure_decisions.inc
.endc

.end
