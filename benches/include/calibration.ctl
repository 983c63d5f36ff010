* Calibration figures, read from the transient; needs tclk as a .csparam and the
* CODE, DONE, RD, VRD and VICM nodes saved.
let half = v(vdd)[0] / 2

* CYCLES FROM START TO DONE
meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
let first_edge = tclk / 2
let cal_cycles = floor((t_done - first_edge) / tclk) - floor((t_start - first_edge) / tclk)
print cal_cycles

* FINAL CODE
let t_code = t_done + 2n
meas tran code4 find v(xdut.code4) at=$&t_code
meas tran code3 find v(xdut.code3) at=$&t_code
meas tran code2 find v(xdut.code2) at=$&t_code
meas tran code1 find v(xdut.code1) at=$&t_code
meas tran code0 find v(xdut.code0) at=$&t_code
let cal_code = 16*(code4 gt half) + 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)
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
