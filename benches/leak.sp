odimix leak: LO power at the RF port into 50 ohm, no RF, over 20 LO periods
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=0
.include include/drive.inc
.include include/rf_port.inc
.param win_start=300n win_stop={300n+20/flo}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam lo_dbm={plo_dbm}
.csparam tclk={tclk}
.save v(rfin) v(clk) v(start) v(done) v(vdd)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)

.control
tran 2p 310n
.include include/calibration.ctl
linearize v(rfin)
wrdata leak.data v(rfin)
print flo win_start win_stop lo_dbm > leak.params

* CALIBRATION AGAINST THE DC CROSSING
.include include/crossing.ctl
.endc
