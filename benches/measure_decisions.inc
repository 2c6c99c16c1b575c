* =============================================================================
* measure_decisions.inc - residue sign against DEC at the sampling edge
* =============================================================================
* Control lines, included after a transient. Needs v(plb), v(vb1), v(dec),
* v(vdd) and the csparams stb1 .. stb6 (strobe starts) and fin1 .. fin6
* (strobe ends). The residue is read 10 ns before the strobe and DEC 10 ns
* before its end, where the logic samples it. B below VB1 means the
* oscillator is fast, so DEC must be high.

let wrong_decisions = 0
let residue_trace   = v(plb) - v(vb1)
let vdd_level       = v(vdd)[length(v(vdd)) - 1]
if vdd_level lt 0.5
  echo "measure_decisions: no supply at the end of the run"
  quit 1
end

foreach k 1 2 3 4 5 6
  let t_residue = stb$k - 10n
  let t_sample  = fin$k - 10n
  let residue_level = 99
  let dec_level     = -1
  meas tran residue_level find residue_trace at=$&t_residue
  meas tran dec_level     find v(dec) at=$&t_sample
  if residue_level gt 98 | dec_level lt 0
    echo "measure_decisions: decision $k was not read"
    quit 1
  end

  * residues under 1 mV have no defined sign against the comparator offset
  if abs(residue_level) lt 1m
    echo "measure_decisions: residue of decision $k is under 1 mV"
    quit 1
  end

  let fast     = residue_level lt 0
  let dec_high = dec_level gt vdd_level / 2
  let matched  = fast eq dec_high
  if matched eq 0
    let wrong_decisions = wrong_decisions + 1
  end
  let residue_mv = residue_level * 1000
  echo "residue_mv_$k = $&residue_mv"
  echo "dec_matches_$k = $&matched"
end

echo "wrong_decisions = $&wrong_decisions"
