odimix chain: calibration from START with the LO idle, then LO and RF, gain over one window
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include include/drive.inc
.include include/rf_port.inc
* The gates settle within 5 Rg (Cc+Cg), 17 ns, so the window opens 40 ns after the LO starts.
.param win_start={lo_start+40n} win_stop={lo_start+90n}
.csparam frf={frf}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam tclk={tclk}
.save v(src) v(ifp) v(ifn) v(clk) v(start) v(done) i(vdd) v(vdd)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)

.control
* ngspice lowers trtol to 1 for XSPICE devices, which doubles the run time and
* moved the gain by under 0.01 dB, so the analog default of 7 is kept.
set xtrtol=7
tran 10p 230n 0 40p
.include include/calibration.ctl

* SUPPLY POWER, LO RUNNING
meas tran supply_current avg i(vdd) from=$&win_start to=$&win_stop
let power_mw = -1000 * supply_current * v(vdd)[0]
print power_mw

* WINDOW FOR THE GAIN
linearize v(src) v(ifp) v(ifn)
wrdata chain.data v(src) v(ifp) v(ifn)
print frf flo win_start win_stop > chain.params
.endc
