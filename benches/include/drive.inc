* The whole odimix with its bench sources but the RF port, calibrating from a start
* pulse. Before including this, a deck sets plo_dbm.
.param tclk=20n
.param tedge=100p
* LO and RF start after DONE (130 ns), so calibration runs with the LO idle.
.param rf_start=140n
.param lo_start=140n
.include top.inc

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
