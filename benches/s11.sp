odimix s11: input reflection at one RF tone, in transient with the LO running at the calibrated code
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
* LO AND RF FROM THE START
.param rf_start=0
.param lo_start=0
.include include/top.inc

* LOGIC HELD IN RESET
* The code bridges are forced to the DC crossing's code by their output levels, so the LO
* and RF run from the start instead of after the 140 ns search. The calibration rows hold
* the search to this code within 1 LSB.
vclk clk 0 {vdd}
vrst rst_n 0 0
vstart start 0 0

.include include/rf_port.inc
.include include/comparator_reset.inc

* The gates settle within 5 Rg (Cc+Cg), 17 ns, so the window opens 20 ns after the LO starts.
.param win_start=20n win_stop=70n
.csparam frf={frf}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam supply={vdd}
.save v(src) v(rfin) v(xdut.rd) v(xdut.vrd)

.control
set xtrtol=7

* CALIBRATED CODE
.include include/code_search.ctl
let s11_code = code
print s11_code checks

* REFLECTION
* reltol stays at 1e-4 here: at 1e-3 the reflection at tt moved by 0.5 dB. Without both
* confirmations of the code no data is written, so the run fails.
if checks eq 2
  tran 10p $&win_stop 0 40p
  linearize v(src) v(rfin)
  wrdata s11.data v(src) v(rfin)
  print frf win_start win_stop > s11.params
end
.endc
