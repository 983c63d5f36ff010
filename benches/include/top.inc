* The whole odimix with its supply, reference, LO port and IF load. Before including
* this, a deck sets plo_dbm and lo_start, and an RF port and the logic's inputs follow.
.include ../../cells/odimix.spice

.param flo=2.42g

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

* IF LOAD
rload ifp ifn 10k
cload ifp ifn 2p
