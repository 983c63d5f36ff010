odimix leak: LO power at the RF port into 50 ohm, no RF, over 20 LO periods
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=0
.include include/drive.inc
.include include/rf_port.inc
* The calibration clock keeps running, so the window lies between two of its edges: it
* opens 0.8 ns after the falling edge at 160 ns, 20.8 ns after the LO starts, once the gates
* have settled, and closes 0.9 ns before the rising one.
.param win_start=160.8n win_stop={160.8n+20/flo}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam lo_dbm={plo_dbm}
.csparam tclk={tclk}
.save v(rfin) v(clk) v(start) v(done) v(vdd)
+ v(xdut.fine0) v(xdut.fine1) v(xdut.fine2) v(xdut.fine3) v(xdut.fine4) v(xdut.fine5) v(xdut.fine6) v(xdut.fine7)
+ v(xdut.coarse0) v(xdut.coarse1) v(xdut.coarse2) v(xdut.coarse3) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)

.include include/comparator_reset.inc

.control
set xtrtol=7
* reltol stays at 1e-4 here: at 1e-3 the isolation of one sample moved by 0.3 dB.
tran 10p 169.5n 0 40p
.include include/calibration.ctl
linearize v(rfin)
wrdata leak.data v(rfin)
print flo win_start win_stop lo_dbm > leak.params

* CALIBRATION AGAINST THE DC CROSSING
.include include/crossing.ctl
.endc
