comparator_loop - comparator preamplifier in its auto-zero loop
* =============================================================================
* comparator_loop.sp - auto-zero loop gain and phase margin
* =============================================================================

* -----------------------------------------------------------------------------
* Bias start-up
* -----------------------------------------------------------------------------
* The transient brings the bias up from EN as in use. The ac runs then take
* settled = 1, which holds every control at its final level, and start the
* operating point from the node voltages at the end of the transient.
.param t_en    = 2u
.param t_sen   = 72u
.param t_start = 112u
.param t_quiet = 10u
.param edge    = 2n
.param rng     = 1
.param settled = 0
.param v_start = {vdd * settled}

.csparam t_sen   = {t_sen}
.csparam t_start = {t_start}
.csparam t_quiet = {t_quiet}
.csparam t_stop  = {t_start + 1u}

* node voltages at the end of the transient
.param ns_vpg   = 0
.param ns_vpc   = 0
.param ns_ngate = 0
.param ns_vpgs  = 0
.param ns_vpcs  = 0
.param ns_vns   = 0
.param ns_vncs  = 0
.param ns_boost = 0
.param ns_vb1   = 0
.param ns_vb2   = 0
.nodeset v(vpg)={ns_vpg} v(vpc)={ns_vpc} v(xref.ngate)={ns_ngate}
+ v(vpgs)={ns_vpgs} v(vpcs)={ns_vpcs} v(xsb.vns)={ns_vns} v(xsb.vncs)={ns_vncs}
+ v(xsb.boost)={ns_boost} v(vb1)={ns_vb1} v(vb2)={ns_vb2}

* -----------------------------------------------------------------------------
* Supply, enables and bias
* -----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
ven    ens   0  pwl(0 {v_start} {t_en} {v_start} {t_en + edge} {vdd})
vsen   sens  0  pwl(0 {v_start} {t_sen} {v_start} {t_sen + edge} {vdd})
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
* Controls: auto-zero asserted, converter parked
* -----------------------------------------------------------------------------
vhigh  highs  0  {vdd}
vrng   rngs   0  {vdd * rng}
rrng   rngs   rng   1k
raz    highs  az    1k
rrst   highs  rst   1k
rchg   0      chg   1k
rflip  0      flip  1k
rcmp   0      cmp   1k
rstb   0      stb   1k

* -----------------------------------------------------------------------------
* Converter and comparator, connected as in the top level
* -----------------------------------------------------------------------------
xtdc   sen rng chg flip cmp rst vpgs vpcs vb1 vb2 plb vdd 0  tdc
xcmp   sen az cmp stb vb1 plb dec vpgs vpcs vdd 0  comparator
cdec   dec  0  5f

* plate, tap and comparator input loads, as in tdc_null
cwa    xtdc.plate_a  0  12f
cwb    plb           0  15f
cwi    xcmp.input    0  5f
cwv1   vb1           0  15f
cwv2   vb2           0  15f

* wire-load estimates on the loop nodes inside the comparator: about 25 um of
* Metal1/2 each at 0.08 fF/um, as a compact drawing would give
cw_out1   xcmp.out1       0  2f
cw_gate1  xcmp.gate_n     0  2f
cw_out2   xcmp.sig2_out   0  2f
cw_gate2  xcmp.sig2_gate  0  2f
cw_out3   xcmp.ref2_out   0  2f
cw_gate3  xcmp.ref2_gate  0  2f

* -----------------------------------------------------------------------------
* Loop injection
* -----------------------------------------------------------------------------
* Each auto-zero switch connects an amplifier output straight to the gate it
* feeds back to, so no source can go in series with a switch without an edit
* of the schematic. Each loop is instead driven by a shunt current at the
* output and then at the gate, with its switch on and nothing else added.
iout1   0  xcmp.out1       dc 0 ac 0
igate1  0  xcmp.gate_n     dc 0 ac 0
iout2   0  xcmp.sig2_out   dc 0 ac 0
igate2  0  xcmp.sig2_gate  dc 0 ac 0
iout3   0  xcmp.ref2_out   dc 0 ac 0
igate3  0  xcmp.ref2_gate  dc 0 ac 0

.control
set num_threads=1
save vpg vpc xref.ngate vpgs vpcs xsb.vns xsb.vncs xsb.boost vb1 vb2
+ xcmp.out1 xcmp.gate_n xcmp.sig2_out xcmp.sig2_gate xcmp.ref2_out xcmp.ref2_gate

* -----------------------------------------------------------------------------
* Settled operating point (tran1, op2)
* -----------------------------------------------------------------------------
tran 200n $&t_stop
.include $ROOT/benches/bias_settled.inc

let last    = length(time) - 1
let n_vpg   = v(vpg)[last]
let n_vpc   = v(vpc)[last]
let n_ngate = v(xref.ngate)[last]
let n_vpgs  = v(vpgs)[last]
let n_vpcs  = v(vpcs)[last]
let n_vns   = v(xsb.vns)[last]
let n_vncs  = v(xsb.vncs)[last]
let n_boost = v(xsb.boost)[last]
let n_vb1   = v(vb1)[last]
let n_vb2   = v(vb2)[last]
let n_out1  = v(xcmp.out1)[last]
let n_out2  = v(xcmp.sig2_out)[last]
let n_out3  = v(xcmp.ref2_out)[last]

alterparam settled  = 1
alterparam ns_vpg   = $&n_vpg
alterparam ns_vpc   = $&n_vpc
alterparam ns_ngate = $&n_ngate
alterparam ns_vpgs  = $&n_vpgs
alterparam ns_vpcs  = $&n_vpcs
alterparam ns_vns   = $&n_vns
alterparam ns_vncs  = $&n_vncs
alterparam ns_boost = $&n_boost
alterparam ns_vb1   = $&n_vb1
alterparam ns_vb2   = $&n_vb2
reset
op

* The operating point must be the state that the transient settled in. The
* hold latch of DEC comes out at mid-supply here; it lies outside the loops.
let gap_vpgs = abs(v(vpgs) - tran1.n_vpgs)
let gap_vb1  = abs(v(vb1) - tran1.n_vb1)
let gap_out  = max(abs(v(xcmp.out1) - tran1.n_out1), max(abs(v(xcmp.sig2_out) - tran1.n_out2), abs(v(xcmp.ref2_out) - tran1.n_out3)))
if gap_vpgs gt 40e-6 | gap_vb1 gt 1e-3 * tran1.n_vb1 | gap_out gt 1e-3
  echo "comparator_loop: the operating point is not the settled state"
  quit 1
end

* -----------------------------------------------------------------------------
* Loop gains (ac1 to ac6)
* -----------------------------------------------------------------------------
* The two runs give the impedances zxx, zgx (current into output x) and zxg,
* zgg (current into gate g). The cut is placed between the amplifier output
* and its switch, and Middlebrook's voltage and current injections at that cut
* reduce to loop = zgx (zgx - zxg) / (zxx zgg - zgx^2). This holds when every
* direct path from output to gate runs through the switch branch, which leaves
* out only the gate-drain capacitance of the amplifier device, a few fF beside
* a switch of 3 k to 100 k. A copy of the netlist split at the three switches
* and measured by series double injection gave the same margins within
* 0.01 deg at tt, slow_cold and fast_hot.

* stage 1 loop
alter iout1 acmag=1
ac dec 40 1 1g
alter iout1 acmag=0
alter igate1 acmag=1
ac dec 40 1 1g
alter igate1 acmag=0
let zxx = ac1.v(xcmp.out1)
let zgx = ac1.v(xcmp.gate_n)
let zxg = v(xcmp.out1)
let zgg = v(xcmp.gate_n)
let loop = zgx * (zgx - zxg) / (zxx * zgg - zgx * zgx)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* stage 2 loop, signal half
alter iout2 acmag=1
ac dec 40 1 1g
alter iout2 acmag=0
alter igate2 acmag=1
ac dec 40 1 1g
alter igate2 acmag=0
let zxx = ac3.v(xcmp.sig2_out)
let zgx = ac3.v(xcmp.sig2_gate)
let zxg = v(xcmp.sig2_out)
let zgg = v(xcmp.sig2_gate)
let loop = zgx * (zgx - zxg) / (zxx * zgg - zgx * zgx)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* stage 2 loop, reference half
alter iout3 acmag=1
ac dec 40 1 1g
alter iout3 acmag=0
alter igate3 acmag=1
ac dec 40 1 1g
alter igate3 acmag=0
let zxx = ac5.v(xcmp.ref2_out)
let zgx = ac5.v(xcmp.ref2_gate)
let zxg = v(xcmp.ref2_out)
let zgg = v(xcmp.ref2_gate)
let loop = zgx * (zgx - zxg) / (zxx * zgg - zgx * zgx)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* A failed measure keeps the value set before it, so -1 and -361 mark a loop
* that never crosses 0 dB or a phase that could not be read.
if ac2.unity lt 0 | ac4.unity lt 0 | ac6.unity lt 0
  echo "comparator_loop: a loop gain never crosses 0 dB"
  quit 1
end
if ac2.phase lt -360 | ac4.phase lt -360 | ac6.phase lt -360
  echo "comparator_loop: no phase at a unity crossing"
  quit 1
end

* figures
let worst = min(vecmin(ac2.margin), min(vecmin(ac4.margin), vecmin(ac6.margin)))
let stage1_margin = ac2.margin
let stage2_margin = min(vecmin(ac4.margin), vecmin(ac6.margin))
let gain_dc = real(ac2.loop_db[0])
let unity_k = ac2.unity / 1000
let stage2_gain = real(ac4.loop_db[0])
echo "loop_gain_db = $&gain_dc"
echo "unity_khz = $&unity_k"
echo "phase_margin_deg = $&worst"
echo "stage1_margin_deg = $&stage1_margin"
echo "stage2_margin_deg = $&stage2_margin"
echo "stage2_gain_db = $&stage2_gain"
.endc

.end
