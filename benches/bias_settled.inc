* =============================================================================
* bias_settled.inc - sensing bias settled before a sequence starts
* =============================================================================
* Control lines, included after a transient. Needs v(vpgs), v(vb1) and the
* csparams t_sen, t_start and t_quiet. VPGS and VB1 must stay within their
* bands around the value at t_start for t_quiet before it, or the run quits.

* levels at the sequence start
let vpgs_start = -1
let vb1_start  = -1
meas tran vpgs_start find v(vpgs) at=$&t_start
meas tran vb1_start  find v(vb1)  at=$&t_start
if vpgs_start le 0 | vb1_start le 0
  echo "bias_settled: VPGS or VB1 was not measured at the sequence start"
  quit 1
end

* last excursion after SEN rises
* VPGS uses 40 uV (0.1% of a subthreshold unit current), VB1 0.1% of its level.
let sen_window   = (time gt t_sen) and (time lt t_start)
let vpgs_outside = abs(v(vpgs) - vpgs_start) gt 40e-6
let vb1_outside  = abs(v(vb1) - vb1_start) gt 1e-3 * vb1_start
let vpgs_last    = vecmax(vpgs_outside * sen_window * time)
let vb1_last     = vecmax(vb1_outside * sen_window * time)
if vpgs_last lt t_sen | vb1_last lt t_sen
  echo "bias_settled: VPGS or VB1 never left its band after SEN rose"
  quit 1
end
let vpgs_settle_us = (vpgs_last - t_sen) / 1e-6
let vb1_settle_us  = (vb1_last - t_sen) / 1e-6
if vpgs_last gt t_start - t_quiet | vb1_last gt t_start - t_quiet
  echo "bias_settled: bias still moving before the sequence, VPGS $&vpgs_settle_us us, VB1 $&vb1_settle_us us after SEN"
  quit 1
end
