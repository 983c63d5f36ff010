odimix calibration: search from START with the LO idle, then the DC crossing of the code
* The LO source starts at lo_start, after DONE but inside the run, so its power is set so
* low that it is idle and leaves the time step alone.
.param frf=2.44g prf_dbm=-30 plo_dbm=-200 rf_on=0
.include include/drive.inc
.include include/rf_port.inc
.csparam tclk={tclk}

.save v(clk) v(start) v(done) v(vdd)
+ v(xdut.fine0) v(xdut.fine1) v(xdut.fine2) v(xdut.fine3) v(xdut.fine4) v(xdut.fine5) v(xdut.fine6) v(xdut.fine7)
+ v(xdut.coarse0) v(xdut.coarse1) v(xdut.coarse2) v(xdut.coarse3) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)
+ v(xdut.vbr)

.include include/comparator_reset.inc

.control
tran 50p 180n
.include include/calibration.ctl
.include include/crossing.ctl
.endc
