model_capacitance - MIM capacitors of the timing node at one frequency
* =============================================================================
* model_capacitance.sp - capacitance of cap_cmim instances by ac
* =============================================================================
* Template filled by scripts/model_bench.py with one 1 V ac source and one
* cap_cmim for each size asked for. The capacitance is the imaginary part of
* the source current over 2 pi f.
@CAPACITORS@

.control
set num_threads=1
set numdgt=12
let f_test = 1e6
ac lin 1 1meg 1meg

let count = @COUNT@
let index = 0
while index lt count
  set tag = "$&index"
  let model_cap_{$tag} = real(-imag(i(vcap{$tag}))) / (2 * pi * f_test)
  print model_cap_{$tag}
  let index = index + 1
end
echo "model_capacitance: done"
.endc
.end
