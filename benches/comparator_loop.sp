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

* -----------------------------------------------------------------------------
* Controls: sensing on, every switch of the loop open
* -----------------------------------------------------------------------------
vsen  sens  0  {vdd}
vaz   azs   0  0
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

* -----------------------------------------------------------------------------
* Auto-zero loops closed by the bench
* -----------------------------------------------------------------------------
* AZ is held low, so the bench closes each loop in place of its switch. The
* resistors stand for the switch on-resistance, which ranges from 7 k to 260 k
* at VB1 over the corners and from 4 k to 8 k near the stage 2 gates.
.param rsw1 = 100k
.param rsw2 = 10k

vinj1  probe1  xcmp.out1      dc 0 ac 0
iinj1  0       probe1         dc 0 ac 0
rz1    probe1  xcmp.gate_n    {rsw1}
rzp    vb1     xcmp.gate_p    {rsw1}

vinj2  probe2  xcmp.sig2_out  dc 0 ac 0
iinj2  0       probe2         dc 0 ac 0
rz2    probe2  xcmp.sig2_gate {rsw2}

vinj3  probe3  xcmp.ref2_out  dc 0 ac 0
iinj3  0       probe3         dc 0 ac 0
rz3    probe3  xcmp.ref2_gate {rsw2}

.control
set num_threads=1
save xcmp.out1 xcmp.sig2_out xcmp.ref2_out probe1 probe2 probe3
+ vinj1#branch vinj2#branch vinj3#branch

* Each loop gets a voltage and then a current injection at its probe, and the
* two returns are combined by Middlebrook's double-injection formula. The unity
* frequency stays at -1 when a loop gain never crosses 0 dB, and the deck then
* stops with an error.

* stage 1 loop
alter vinj1 acmag=1
ac dec 40 1 1g
let tv = -v(xcmp.out1) / v(probe1)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 40 1 1g
alter iinj1 acmag=0
let ti = i(vinj1) / (1 - i(vinj1))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* stage 2 loop, signal half
alter vinj2 acmag=1
ac dec 40 1 1g
let tv = -v(xcmp.sig2_out) / v(probe2)
alter vinj2 acmag=0
alter iinj2 acmag=1
ac dec 40 1 1g
alter iinj2 acmag=0
let ti = i(vinj2) / (1 - i(vinj2))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* stage 2 loop, reference half
alter vinj3 acmag=1
ac dec 40 1 1g
let tv = -v(xcmp.ref2_out) / v(probe3)
alter vinj3 acmag=0
alter iinj3 acmag=1
ac dec 40 1 1g
alter iinj3 acmag=0
let ti = i(vinj3) / (1 - i(vinj3))
let loop = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let unity = -1
let phase = -361
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
let margin = 180 + phase

* figures
if ac2.unity lt 0 | ac4.unity lt 0 | ac6.unity lt 0
  echo "comparator_loop: a loop gain never crosses 0 dB"
  quit 1
end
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
