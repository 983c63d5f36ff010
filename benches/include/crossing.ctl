* Calibration against the DC crossing of the code, in the same circuit and mismatch
* sample as the transient. A confirmation that fails sets the code error to 99, so the
* row fails rather than hold a crossing that the search did not find.
* The transient must be the plot tran1, and the calibration figures made.
setplot tran1
let supply = 2 * half
.include code_search.ctl
let cal_crossing_code = crossing
let cal_crossing_checks = checks
let cal_code_error = cal_code - crossing
if checks < 2
  let cal_code_error = 99
end
print cal_crossing_code cal_crossing_checks cal_code_error
