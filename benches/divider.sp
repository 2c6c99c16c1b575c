Bias divider taps fed by the PTAT reference
* =============================================================================
* divider.sp - bias divider taps, current and settling
* =============================================================================

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
.param t_ramp    = 1u
.param t_en      = 11u
.param t_sen_on  = 150u
.param t_sen_off = 250u
.param t_edge    = 2n
.param t_stop    = 350u
.param v_out     = 0.5

.csparam t_sen_on  = {t_sen_on}
.csparam t_sen_off = {t_sen_off}
.csparam t_stop    = {t_stop}

* -----------------------------------------------------------------------------
* Other consumers
* -----------------------------------------------------------------------------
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

* -----------------------------------------------------------------------------
* Supply, enables and reference
* -----------------------------------------------------------------------------
Vsup   vdd     0 PWL(0 0 {t_ramp} {vdd})
Ven    en_src  0 PWL(0 0 {t_en} 0 {t_en+t_edge} {vdd})
Ren    en_src  en 1k
Vsen   sen_src 0 PWL(0 0 {t_sen_on} 0 {t_sen_on+t_edge} {vdd} {t_sen_off} {vdd} {t_sen_off+t_edge} 0)
Rsen   sen_src sen 1k

Xref   en vpg vpc vdd 0 ptat_ref
Xsb    vpg vpc vpgs vpcs vdd 0 sense_bias

* Three banks stand for the unit loads on VPG and VPC.
Vload  load 0 {v_out}
Xbank1 vpg vpc load vdd consumer_bank
Xbank2 vpg vpc load vdd consumer_bank
Xbank3 vpg vpc load vdd consumer_bank

* -----------------------------------------------------------------------------
* Divider under test
* -----------------------------------------------------------------------------
Vdiv   vdd div_vdd 0
Xdiv   sen vpgs vpcs vb1 vb2 div_vdd 0 bias_divider

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
set num_threads=1
save v(vb1) v(vb2) i(Vdiv)
tran 100n $&t_stop

let t_on_end = t_sen_off - 1e-6
meas tran vb1_end  FIND v(vb1)  AT=$&t_on_end
meas tran vb2_end  FIND v(vb2)  AT=$&t_on_end
meas tran idiv_on  FIND i(Vdiv) AT=$&t_on_end
meas tran idiv_off FIND i(Vdiv) AT=$&t_stop

* VB1 counts as settled after the last on-phase sample outside 0.1% of its
* value at the end of the on phase.
let on_phase = (time gt t_sen_on) and (time lt t_on_end)
let outside  = abs(v(vb1) - vb1_end) gt 1e-3 * vb1_end
let t_last   = vecmax(outside * on_phase * time)

let vb1_mv      = vb1_end / 1e-3
let vb2_ratio   = vb2_end / vb1_end
let i_on_na     = idiv_on / 1e-9
let i_off_na    = idiv_off / 1e-9
let t_settle_us = (t_last - t_sen_on) / 1e-6
echo "vb1_mv = $&vb1_mv"
echo "vb2_ratio = $&vb2_ratio"
echo "i_on_na = $&i_on_na"
echo "i_off_na = $&i_off_na"
echo "t_settle_us = $&t_settle_us"
.endc

.end
