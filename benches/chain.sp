odimix chain: calibration from START with the LO idle, then LO and RF, gain over one window
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include include/drive.inc
.include include/rf_port.inc
* The gates settle within 5 Rg (Cc+Cg), 17 ns, so the window opens 20 ns after the LO starts.
.param win_start={lo_start+20n} win_stop={lo_start+70n}
.csparam frf={frf}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam tclk={tclk}
.csparam lo_dbm={plo_dbm}
.csparam rf_dbm={prf_dbm}
.save v(src) v(ifp) v(ifn) v(clk) v(start) v(done) i(vdd) v(vdd)
+ v(xdut.fine0) v(xdut.fine1) v(xdut.fine2) v(xdut.fine3) v(xdut.fine4) v(xdut.fine5) v(xdut.fine6) v(xdut.fine7)
+ v(xdut.coarse0) v(xdut.coarse1) v(xdut.coarse2) v(xdut.coarse3) v(xdut.rd) v(xdut.vicm) v(xdut.vrd)
+ v(xdut.gp) v(xdut.gn) v(xdut.xtia.tail) v(xdut.xtia.s1n) v(xdut.xtia.s1p)
+ @n.xdut.xtia.xm1.nsg13_lv_pmos[vdss] @n.xdut.xtia.xm10.nsg13_lv_pmos[vdss] @n.xdut.xtia.xm11.nsg13_lv_pmos[vdss]
+ @n.xdut.xtia.xm20.nsg13_lv_nmos[ids] @n.xdut.xtia.xm21.nsg13_lv_nmos[ids]
+ @n.xdut.xtia.xm2.nsg13_lv_pmos[ids] @n.xdut.xtia.xm3.nsg13_lv_pmos[ids]

.control
* ngspice lowers trtol to 1 for XSPICE devices, which doubles the run time and
* moved the gain by under 0.01 dB, so the analog default of 7 is kept.
set xtrtol=7
* reltol 3e-4: against 1e-4 at fast the gain moved by 0.019 dB, the power and the pair
* headroom by under 0.05 %, in 70 % of the time. At 1e-3 the gain moved by 0.08 dB.
option reltol=3e-4
tran 10p $&win_stop 0 40p
.include include/calibration.ctl

* SUPPLY POWER, LO RUNNING
meas tran supply_current avg i(vdd) from=$&win_start to=$&win_stop
let power_mw = -1000 * supply_current * v(vdd)[0]
print power_mw

* MARGINS THAT DECIDE THE CORNERS, LO RUNNING
* The IF amplifier's tail and input pair: VSD minus VDSsat, the least over the window.
let tail_margin = v(vdd) - v(xdut.xtia.tail) - abs(@n.xdut.xtia.xm1.nsg13_lv_pmos[vdss])
let pair_margin_n = v(xdut.xtia.tail) - v(xdut.xtia.s1n) - abs(@n.xdut.xtia.xm10.nsg13_lv_pmos[vdss])
let pair_margin_p = v(xdut.xtia.tail) - v(xdut.xtia.s1p) - abs(@n.xdut.xtia.xm11.nsg13_lv_pmos[vdss])
meas tran tail_headroom_v min tail_margin from=$&win_start to=$&win_stop
meas tran pair_n_low min pair_margin_n from=$&win_start to=$&win_stop
meas tran pair_p_low min pair_margin_p from=$&win_start to=$&win_stop
let pair_headroom_v = pair_n_low * (pair_n_low le pair_p_low) + pair_p_low * (pair_n_low gt pair_p_low)
print pair_headroom_v
* The IF amplifier's output devices against their loop-set PMOS sources, averaged over the
* window, the lesser side.
meas tran out_p avg @n.xdut.xtia.xm20.nsg13_lv_nmos[ids] from=$&win_start to=$&win_stop
meas tran out_n avg @n.xdut.xtia.xm21.nsg13_lv_nmos[ids] from=$&win_start to=$&win_stop
meas tran source_p avg @n.xdut.xtia.xm2.nsg13_lv_pmos[ids] from=$&win_start to=$&win_stop
meas tran source_n avg @n.xdut.xtia.xm3.nsg13_lv_pmos[ids] from=$&win_start to=$&win_stop
let share_p = abs(out_p/source_p)
let share_n = abs(out_n/source_n)
let tia_out_share = share_p * (share_p le share_n) + share_n * (share_p gt share_n)
print tia_out_share
* The switch gates' extremes: the trough sets the off state, the peak the on-resistance.
meas tran gp_low min v(xdut.gp) from=$&win_start to=$&win_stop
meas tran gn_low min v(xdut.gn) from=$&win_start to=$&win_stop
meas tran gp_high max v(xdut.gp) from=$&win_start to=$&win_stop
meas tran gn_high max v(xdut.gn) from=$&win_start to=$&win_stop
let gate_low_v = gp_low * (gp_low le gn_low) + gn_low * (gp_low gt gn_low)
let gate_high_v = gp_high * (gp_high ge gn_high) + gn_high * (gp_high lt gn_high)
print gate_low_v gate_high_v

* WINDOW FOR THE GAIN
linearize v(src) v(ifp) v(ifn)
wrdata chain.data v(src) v(ifp) v(ifn)
print frf flo win_start win_stop lo_dbm rf_dbm > chain.params
.endc
