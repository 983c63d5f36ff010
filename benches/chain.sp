odimix chain: calibration from START with the LO idle, then LO and RF, gain over one window
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include include/drive.inc
.include include/rf_port.inc
.param win_start=300n win_stop=350n
.csparam frf={frf}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam tclk={tclk}
.save v(src) v(ifp) v(ifn) v(clk) v(start) v(done) i(vdd) v(vdd)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)

.control
tran 2p 350n
.include include/calibration.ctl

* SUPPLY POWER, LO RUNNING
meas tran supply_current avg i(vdd) from=300n to=350n
let power_mw = -1000 * supply_current * v(vdd)[0]
print power_mw

* WINDOW FOR THE GAIN
linearize v(src) v(ifp) v(ifn)
wrdata chain.data v(src) v(ifp) v(ifn)
print frf flo win_start win_stop > chain.params

* CALIBRATION AGAINST THE DC CROSSING
.include include/crossing.ctl
.endc
