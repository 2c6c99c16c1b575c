Sense bias and divider taps fed by the PTAT reference
* =============================================================================
* divider.sp - sense bias and divider taps, current and settling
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
.param t_window  = 90u
.param v_out     = 0.5

.csparam t_sen_on  = {t_sen_on}
.csparam t_sen_off = {t_sen_off}
.csparam t_stop    = {t_stop}
.csparam t_window  = {t_window}

* -----------------------------------------------------------------------------
* Other consumers
* -----------------------------------------------------------------------------
.subckt unit_source vpg vpc out vdd
XMM mid vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMC out vpc mid vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends

* Three stacked units and a cascode, as in each converter source cell
.subckt stack_cell vpg vpc out vdd
XMA1 a1  vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMA2 a2  vpg a1  vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMA3 cas vpg a2  vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMB1 b1  vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMB2 b2  vpg b1  vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMB3 cas vpg b2  vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMC  out vpc cas vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends

.subckt converter_sources vpg vpc out vdd
Xcell1 vpg vpc out vdd stack_cell
Xcell2 vpg vpc out vdd stack_cell
Xcell3 vpg vpc out vdd stack_cell
Xcell4 vpg vpc out vdd stack_cell
Xcell5 vpg vpc out vdd stack_cell
Xcell6 vpg vpc out vdd stack_cell
Xcell7 vpg vpc out vdd stack_cell
Xcell8 vpg vpc out vdd stack_cell
.ends

.subckt comparator_sources vpg vpc out vdd
Xunit1 vpg vpc out vdd unit_source
Xunit2 vpg vpc out vdd unit_source
Xunit3 vpg vpc out vdd unit_source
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
Rsen   sen_src sen_in 1k
Xsen   sen sen_in vdd 0 sg13g2_buf_1

Xref   en vpg vpc vdd 0 ptat_ref

* Three banks stand for the unit loads on VPG and VPC.
Vload  load 0 {v_out}
Xbank1 vpg vpc load vdd consumer_bank
Xbank2 vpg vpc load vdd consumer_bank
Xbank3 vpg vpc load vdd consumer_bank

* -----------------------------------------------------------------------------
* Sense bias with the other sensing sources
* -----------------------------------------------------------------------------
Vsb    vdd sb_vdd 0
Xsb    sen vpg vpc vpgs vpcs sb_vdd 0 sense_bias

* The converter and comparator sources are gate loads on VPGS and VPCS only.
Xtdc   vpgs vpcs load vdd converter_sources
Xcmp   vpgs vpcs load vdd comparator_sources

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
save v(vb1) v(vb2) v(vpg) v(vpc) v(vpgs) i(Vdiv) i(Vsb)
tran 100n $&t_stop

* Levels and currents
let t_on_end   = t_sen_off - 1e-6
let t_rise_pre = t_sen_on - 1e-6
let t_fall_pre = t_sen_off - 1e-6
let t_rise_end = t_sen_on + t_window
let t_fall_end = t_sen_off + t_window
let vb1_end    = -1
let vb2_end    = -1
let vpgs_end   = -1
let idiv_on    = -1
let idiv_off   = -1
let isb_on     = -1
let isb_off    = -1
let vpg_rise_0 = -1
let vpg_rise_1 = -1
let vpg_fall_0 = -1
let vpg_fall_1 = -1
let vpc_rise_0 = -1
meas tran vb1_end    FIND v(vb1)  AT=$&t_on_end
meas tran vb2_end    FIND v(vb2)  AT=$&t_on_end
meas tran vpgs_end   FIND v(vpgs) AT=$&t_on_end
meas tran idiv_on    FIND i(Vdiv) AT=$&t_on_end
meas tran idiv_off   FIND i(Vdiv) AT=$&t_stop
meas tran isb_on     FIND i(Vsb)  AT=$&t_on_end
meas tran isb_off    FIND i(Vsb)  AT=$&t_stop
meas tran vpg_rise_0 FIND v(vpg)  AT=$&t_rise_pre
meas tran vpg_rise_1 FIND v(vpg)  AT=$&t_rise_end
meas tran vpg_fall_0 FIND v(vpg)  AT=$&t_fall_pre
meas tran vpg_fall_1 FIND v(vpg)  AT=$&t_fall_end
meas tran vpc_rise_0 FIND v(vpc)  AT=$&t_rise_pre

if vb1_end eq -1 | vb2_end eq -1 | vpgs_end eq -1 | idiv_on eq -1 | idiv_off eq -1
  echo "divider: a level or current was not measured"
  quit 1
end
if isb_on eq -1 | isb_off eq -1 | vpc_rise_0 eq -1
  echo "divider: a sense bias current was not measured"
  quit 1
end
if vpg_rise_0 eq -1 | vpg_rise_1 eq -1 | vpg_fall_0 eq -1 | vpg_fall_1 eq -1
  echo "divider: VPG was not measured around a SEN edge"
  quit 1
end

* Settling after SEN rises
* A line counts as settled after the last on-phase sample outside its band
* around the value at the end of the on phase. VB1 and VB2 use 0.1% of that
* value. VPGS uses 40 uV, which is 0.1% of a subthreshold source current.
let on_phase    = (time gt t_sen_on) and (time lt t_on_end)
let outside     = abs(v(vb1) - vb1_end) gt 1e-3 * vb1_end
let t_last      = vecmax(outside * on_phase * time)
let outside_vb2 = abs(v(vb2) - vb2_end) gt 1e-3 * vb2_end
let t_last_vb2  = vecmax(outside_vb2 * on_phase * time)
let outside_gs  = abs(v(vpgs) - vpgs_end) gt 40e-6
let t_last_gs   = vecmax(outside_gs * on_phase * time)

* Steps of the oscillator bias at the SEN edges
let rise_window = (time gt t_sen_on) and (time lt t_rise_end)
let fall_window = (time gt t_sen_off) and (time lt t_fall_end)
let vpg_rise_peak = vecmax(abs(v(vpg) - vpg_rise_0) * rise_window)
let vpg_fall_peak = vecmax(abs(v(vpg) - vpg_fall_0) * fall_window)
let vpc_rise_peak = vecmax(abs(v(vpc) - vpc_rise_0) * rise_window)

* Figures
let vb1_mv           = vb1_end / 1e-3
let vb2_ratio        = vb2_end / vb1_end
let i_on_na          = idiv_on / 1e-9
let i_off_na         = idiv_off / 1e-9
let t_settle_us      = (t_last - t_sen_on) / 1e-6
let t_settle_vb2_us  = (t_last_vb2 - t_sen_on) / 1e-6
let t_settle_vpgs_us = (t_last_gs - t_sen_on) / 1e-6
let sb_on_na         = isb_on / 1e-9
let sb_off_na        = isb_off / 1e-9
let vpg_rise_mv      = (vpg_rise_1 - vpg_rise_0) / 1e-3
let vpg_rise_peak_mv = vpg_rise_peak / 1e-3
let vpg_fall_mv      = (vpg_fall_1 - vpg_fall_0) / 1e-3
let vpg_fall_peak_mv = vpg_fall_peak / 1e-3
let vpc_rise_peak_mv = vpc_rise_peak / 1e-3
echo "vb1_mv = $&vb1_mv"
echo "vb2_ratio = $&vb2_ratio"
echo "i_on_na = $&i_on_na"
echo "i_off_na = $&i_off_na"
echo "t_settle_us = $&t_settle_us"
echo "t_settle_vb2_us = $&t_settle_vb2_us"
echo "t_settle_vpgs_us = $&t_settle_vpgs_us"
echo "sb_on_na = $&sb_on_na"
echo "sb_off_na = $&sb_off_na"
echo "vpg_rise_mv = $&vpg_rise_mv"
echo "vpg_rise_peak_mv = $&vpg_rise_peak_mv"
echo "vpg_fall_mv = $&vpg_fall_mv"
echo "vpg_fall_peak_mv = $&vpg_fall_peak_mv"
echo "vpc_rise_peak_mv = $&vpc_rise_peak_mv"
.endc

.end
