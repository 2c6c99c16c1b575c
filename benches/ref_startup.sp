PTAT reference start-up after a supply ramp
* =============================================================================
* ref_startup.sp - PTAT reference start-up, fast and slow ramps
* =============================================================================

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
.param t_ramp_fast = 1u
.param t_ramp_slow = 100u
.param t_en_delay  = 10u
.param t_edge      = 2n
.param t_stop      = 600u
.param v_out       = 0.5

.csparam t_ramp_fast = {t_ramp_fast}
.csparam t_ramp_slow = {t_ramp_slow}
.csparam t_stop      = {t_stop}

* -----------------------------------------------------------------------------
* Consumers
* -----------------------------------------------------------------------------
.subckt unit_source vpg vpc out vdd
XMM mid vpg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
XMC out vpc mid vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends

* Five banks per reference stand for the 40 unit sources on VPG and VPC.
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
* Fast ramp
* -----------------------------------------------------------------------------
Vsup_fast   vdd_fast    0 PWL(0 0 {t_ramp_fast} {vdd})
Ven_fast    en_src_fast 0 PWL(0 0 {t_ramp_fast+t_en_delay} 0 {t_ramp_fast+t_en_delay+t_edge} {vdd})
Ren_fast    en_src_fast en_fast 1k
Vref_fast   vdd_fast    ref_vdd_fast 0
Xref_fast   en_fast vpg_fast vpc_fast ref_vdd_fast 0 ptat_ref

* The measured output is held at 0.5 V, so its drain junction conducts while
* the supply is still below that. The figure only counts from the ramp end.
Xmeas_fast  vpg_fast vpc_fast out_fast vdd_fast unit_source
Vmeas_fast  out_fast 0 {v_out}

* consumer load
Vload_fast  load_fast 0 {v_out}
Xbank1_fast vpg_fast vpc_fast load_fast vdd_fast consumer_bank
Xbank2_fast vpg_fast vpc_fast load_fast vdd_fast consumer_bank
Xbank3_fast vpg_fast vpc_fast load_fast vdd_fast consumer_bank
Xbank4_fast vpg_fast vpc_fast load_fast vdd_fast consumer_bank
Xbank5_fast vpg_fast vpc_fast load_fast vdd_fast consumer_bank

* -----------------------------------------------------------------------------
* Slow ramp
* -----------------------------------------------------------------------------
Vsup_slow   vdd_slow    0 PWL(0 0 {t_ramp_slow} {vdd})
Ven_slow    en_src_slow 0 PWL(0 0 {t_ramp_slow+t_en_delay} 0 {t_ramp_slow+t_en_delay+t_edge} {vdd})
Ren_slow    en_src_slow en_slow 1k
Vref_slow   vdd_slow    ref_vdd_slow 0
Xref_slow   en_slow vpg_slow vpc_slow ref_vdd_slow 0 ptat_ref

* measured unit
Xmeas_slow  vpg_slow vpc_slow out_slow vdd_slow unit_source
Vmeas_slow  out_slow 0 {v_out}

* consumer load
Vload_slow  load_slow 0 {v_out}
Xbank1_slow vpg_slow vpc_slow load_slow vdd_slow consumer_bank
Xbank2_slow vpg_slow vpc_slow load_slow vdd_slow consumer_bank
Xbank3_slow vpg_slow vpc_slow load_slow vdd_slow consumer_bank
Xbank4_slow vpg_slow vpc_slow load_slow vdd_slow consumer_bank
Xbank5_slow vpg_slow vpc_slow load_slow vdd_slow consumer_bank

* -----------------------------------------------------------------------------
* Settling
* -----------------------------------------------------------------------------
.control
set num_threads=1
save i(Vmeas_fast) i(Vmeas_slow) i(Vref_fast) i(Vref_slow)
tran 100n $&t_stop

* The settling time runs from the end of each ramp to the last sample outside
* the 5% band. A reference that ends below 1 nA has not started, so it is
* given the whole simulated span instead of a figure from noise.
let n_last     = length(time) - 1
let i_fast     = i(Vmeas_fast)
let i_slow     = i(Vmeas_slow)
let final_fast = i_fast[n_last]
let final_slow = i_slow[n_last]

let outside_fast = abs(i_fast - final_fast) gt 0.05 * abs(final_fast)
let outside_slow = abs(i_slow - final_slow) gt 0.05 * abs(final_slow)
let settle_fast  = vecmax(outside_fast * time) - t_ramp_fast
let settle_slow  = vecmax(outside_slow * time) - t_ramp_slow

if final_fast lt 1e-9
  let settle_fast = t_stop - t_ramp_fast
end
if final_slow lt 1e-9
  let settle_slow = t_stop - t_ramp_slow
end

let t_settle = settle_fast
if settle_slow gt settle_fast
  let t_settle = settle_slow
end

let t_settle_us = t_settle / 1e-6
let i_unit_na   = final_fast / 1e-9
let i_ref_na    = i(Vref_fast)[n_last] / 1e-9
echo "t_settle_us = $&t_settle_us"
echo "i_unit_na = $&i_unit_na"
echo "i_ref_na = $&i_ref_na"
.endc

.end
