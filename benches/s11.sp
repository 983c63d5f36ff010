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
* The code bridges are forced to the code by their output levels, so the LO and RF run
* from the start instead of after a 140 ns search. Against the search in the same deck the
* reflection moved by 0.024 dB at tt (2.44 GHz) and 0.004 dB at fast (2.40 GHz).
vclk clk 0 {vdd}
vrst rst_n 0 0
vstart start 0 0

* LO PORT
vlop lop_src 0 dc 0 sin(0 {elo} {flo} 0)
vlon lon_src 0 dc 0 sin(0 {elo} {flo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* IF LOAD
rload ifp ifn 10k
cload ifp ifn 2p

* RF PORT
* EMF peak from available power: E = sqrt(8*R*P)
.param erf={rf_on*sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
vrf src 0 dc 0 sin(0 {erf} {frf} 0)
rrf src rfin 50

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
* The highest code whose replica sinks less than its target at the comparator's inputs,
* found by halving the range from the top bit down, as the search does. The calibration
* rows hold the search to this code within 1 LSB.
op
let code = 0
let weak = 0
let order = 4
while order >= 0
  let trial = code + 2^order
  let bit = 0
  while bit < 5
    let level = supply * (floor(trial / 2^bit) - 2 * floor(trial / 2^(bit + 1)))
    altermod code_bridge$&bit out_low=$&level out_high=$&level
    let bit = bit + 1
  end
  op
  let op1.weak = v(xdut.rd) gt v(xdut.vrd)
  destroy
  setplot op1
  if weak
    let code = trial
  end
  let order = order - 1
end
let bit = 0
while bit < 5
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  altermod code_bridge$&bit out_low=$&level out_high=$&level
  let bit = bit + 1
end
let s11_code = code
print s11_code

* REFLECTION
* reltol stays at 1e-4 here: at 1e-3 the reflection at tt moved by 0.5 dB.
tran 10p $&win_stop 0 40p
linearize v(src) v(rfin)
wrdata s11.data v(src) v(rfin)
print frf win_start win_stop > s11.params
.endc
