* Target-current crossing by a DC sweep of the code, in the same circuit and
* mismatch sample as the transient: each code bridge is forced to the code by
* its output levels, and the replica is judged at the comparator's inputs.
* The transient must be the plot tran1, and the calibration figures made.
setplot tran1
let supply = 2 * half
let crossing = -1
let changes = 0
let last = -1
let trial = 0
let weak = 0
while trial < 32
  let bit = 0
  while bit < 5
    let level = supply * (floor(trial / 2^bit) - 2 * floor(trial / 2^(bit + 1)))
    altermod code_bridge$&bit out_low=$&level out_high=$&level
    let bit = bit + 1
  end
  op
  let tran1.weak = v(xdut.rd) gt v(xdut.vrd)
  destroy
  setplot tran1
  if weak
    let crossing = trial
  end
  if last >= 0
    if weak ne last
      let changes = changes + 1
    end
  end
  let last = weak
  let trial = trial + 1
end
let cal_crossing_code = crossing
let cal_sweep_changes = changes
let cal_code_error = cal_code - crossing
print cal_crossing_code cal_sweep_changes cal_code_error
