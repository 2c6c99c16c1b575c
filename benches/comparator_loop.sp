comparator_loop - comparator preamplifier in its auto-zero loop
* =============================================================================
* comparator_loop.sp - auto-zero loop gain and phase margin
* =============================================================================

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

bvb1  vb1s  0  v = 0.5 * (temper + 273.15) / 300.15
rvb1  vb1s  vb1  100k
* the divider tap's own decoupling (design note 7) and its route
cvb1  vb1   0  0.5p
cw_vb1 vb1  0  15f

* -----------------------------------------------------------------------------
* Controls: sensing on, auto-zero asserted
* -----------------------------------------------------------------------------
vsen  sens  0  {vdd}
vaz   azs   0  {vdd}
vcmp  cmps  0  0
vstb  stbs  0  0
rsen  sens  sen  1k
raz   azs   az   1k
rcmp  cmps  cmp  1k
rstb  stbs  stb  1k

* -----------------------------------------------------------------------------
* Comparator, INB parked on VB1 as in auto-zero
* -----------------------------------------------------------------------------
xcmp  sen az cmp stb vb1 vb1 dec vpg vpc vdd 0  comparator
cdec  dec  0  5f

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
save xcmp.out1 xcmp.gate_n xcmp.sig2_out xcmp.sig2_gate
+ xcmp.ref2_out xcmp.ref2_gate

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
