odimix s11: input reflection at one RF tone, in transient with the LO running at the calibrated code
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include ../cells/odimix.spice

.param flo=2.42g
* EMF peak from available power: E = sqrt(8*R*P), with R = 100 ohm across the LO pair
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u

* DEVICE UNDER TEST
xdut rfin lop lon ifp ifn clk rst_n start done iref vdd 0 odimix

* LOGIC HELD IN RESET
* The code bridges are forced to the DC crossing's code by their output levels, so the LO
* and RF run from the start instead of after the 140 ns search. The calibration rows hold
* the search to this code within 1 LSB.
vclk clk 0 {vdd}
vrst rst_n 0 0
vstart start 0 0

* LO AND RF FROM THE START
.param rf_start=0

* LO PORT
vlop lop_src 0 dc 0 sin(0 {elo} {flo} 0)
vlon lon_src 0 dc 0 sin(0 {elo} {flo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* IF LOAD
rload ifp ifn 10k
cload ifp ifn 2p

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
let s11_code = crossing * (crossing ge 0)
let bit = 0
while bit < 5
  let level = supply * (floor(s11_code / 2^bit) - 2 * floor(s11_code / 2^(bit + 1)))
  altermod code_bridge$&bit out_low=$&level out_high=$&level
  let bit = bit + 1
end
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
