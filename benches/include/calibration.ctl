* Calibration figures, read from the transient; needs tclk as a .csparam and the
* select line, DONE, RD, VRD and VICM nodes saved.
let half = v(vdd)[0] / 2

* CYCLES FROM START TO DONE
meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
let first_edge = tclk / 2
let cal_cycles = floor((t_done - first_edge) / tclk) - floor((t_start - first_edge) / tclk)
print cal_cycles

* FINAL CODE
* From the select lines: lines 1 to 7 of FINE and 1 to 3 of COARSE are active high and
* give the tap and the group. Line 0 of each set is active low and adds nothing either way.
let t_code = t_done + 2n
let cal_code = 0
let line = 0
while line < 8
  meas tran fine$&line find v(xdut.fine$&line) at=$&t_code
  let cal_code = cal_code + line * (fine$&line gt half)
  if line < 4
    meas tran coarse$&line find v(xdut.coarse$&line) at=$&t_code
    let cal_code = cal_code + 8 * line * (coarse$&line gt half)
  end
  let line = line + 1
end
print cal_code

* REPLICA AT THE LAST DECISION
* The comparator decides just after the falling clock edge ahead of the edge that raised DONE.
let t_decide = first_edge + tclk * floor((t_done - first_edge) / tclk) - tclk / 2 + 0.5n
meas tran rd_decide find v(xdut.rd) at=$&t_decide
meas tran vicm_decide find v(xdut.vicm) at=$&t_decide
meas tran vrd_decide find v(xdut.vrd) at=$&t_decide
let replica_vds_mv = 1000 * (rd_decide - vicm_decide)
let vrd_over_vicm_mv = 1000 * (vrd_decide - vicm_decide)
print replica_vds_mv vrd_over_vicm_mv
