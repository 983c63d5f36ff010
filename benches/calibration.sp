odimix calibration: search from START with the LO idle, then the DC crossing of the code
* The LO source starts at lo_start, after DONE but inside the run, so its power is set so
* low that it is idle and leaves the time step alone.
.param frf=2.44g prf_dbm=-30 plo_dbm=-200 rf_on=0
.include include/drive.inc
.include include/rf_port.inc
.csparam tclk={tclk}

.save v(clk) v(start) v(done) v(vdd)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)
+ v(xdut.vbr)

.include include/comparator_reset.inc

.control
tran 50p 180n
.include include/calibration.ctl
.include include/crossing.ctl
.endc
