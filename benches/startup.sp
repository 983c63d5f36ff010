odimix startup: supply ramp with the LO idle, then START, until every self-biased node has settled
.include ../cells/odimix.spice

.param tclk=20n tedge=100p ramp=50n
.csparam tclk={tclk}

* SUPPLY RAMP AND REFERENCE
* The operating point is taken with the supply at zero, so no node starts from a
* state that a real power-up could not reach.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 10u

* DEVICE UNDER TEST
xdut rfin lop lon ifp ifn clk rst_n start done iref vdd 0 odimix

* LO PORT, IDLE
rlop lop 0 50
rlon lon 0 50

* RF PORT, SILENT
rrf rfin 0 50

* CLOCK, RESET AND START
* Reset is held until the supply is up. The clock starts at 60 ns and START is
* sampled on the rising edge at 100 ns.
vclk clk_src 0 pulse(0 {vdd} 60n {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_src 0 pulse(0 {vdd} 55n {tedge} {tedge} 1 2)
vstart start_src 0 pulse(0 {vdd} 85n {tedge} {tedge} {tclk-tedge} 1)
rclk clk_src clk 50
rrst rst_src rst_n 50
rstart start_src start 50

* IF LOAD
rload ifp ifn 10k
cload ifp ifn 2p

.save v(vdd) v(done) v(ifp) v(ifn) v(xdut.vicm) v(xdut.vocm) v(xdut.rf) v(xdut.xlo.inp) v(xdut.xlo.inn)

.control
* The analog default trtol of 7 for the XSPICE logic too, which ngspice lowers to 1.
set xtrtol=7
* The largest step is 1 ns, not the 100 ps that ngspice takes from the print step: the
* settling time at tt did not move.
tran 100p 500n 0 1n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_done when v(done)=half rise=1
let done_ns = 1e9 * t_done
print done_ns

linearize v(xdut.vicm) v(xdut.vocm) v(ifp) v(ifn) v(xdut.rf) v(xdut.xlo.inp) v(xdut.xlo.inn)
let ifcm = (v(ifp) + v(ifn)) / 2
wrdata startup.data v(xdut.vicm) v(xdut.vocm) ifcm v(xdut.rf) v(xdut.xlo.inp) v(xdut.xlo.inn)
* Every node must have held its band for the last 200 ns of the run, or the bench fails.
let tolerance = 0.02
let hold = 200e-9
print tolerance hold > startup.params
.endc
.end
