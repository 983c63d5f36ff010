* The whole odimix with its bench sources but the RF port. Before including
* this, a deck sets plo_dbm.
.include ../../cells/odimix.spice

.param flo=2.42g
.param tclk=20n
.param tedge=100p
* LO and RF start after DONE (130 ns), so calibration runs with the LO idle.
.param rf_start=140n
.param lo_start=140n

* EMF peak from available power: E = sqrt(8*R*P), with R = 100 ohm across the LO pair
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u

* DEVICE UNDER TEST
xdut rfin lop lon ifp ifn clk rst_n start done iref vdd 0 odimix

* LO PORT
vlop lop_src 0 dc 0 sin(0 {elo} {flo} {lo_start})
vlon lon_src 0 dc 0 sin(0 {elo} {flo} {lo_start} 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* CLOCK, RESET AND START
* Rising clock edges at 10 ns + k*20 ns, so START (from 20 ns) is sampled at 30 ns.
* The clock starts high, in the comparator's reset phase: with CLK low at the
* operating point its sample capacitors float.
vclk clk_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_src 0 pulse(0 {vdd} 5n {tedge} {tedge} 1 2)
vstart start_src 0 pulse(0 {vdd} 20n {tedge} {tedge} {tclk-tedge} 1)
rclk clk_src clk 50
rrst rst_src rst_n 50
rstart start_src start 50

* IF LOAD
rload ifp ifn 10k
cload ifp ifn 2p
