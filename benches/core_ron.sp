odimix core_ron: each switch's on-resistance at the lower gate peak of its own LO drive, the drawn core alone
.include ../cells/lo_buffer.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/rf_match.spice

.param plo_dbm=0
.param flo=2.42g
.param lo_start=20n
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}
.param vicm={5/24*vdd}
.csparam supply={vdd}
.csparam flo={flo}

* SUPPLY AND BENCH LEVELS
* VICM and VRD are the vref ratios. VBG is moved to the replica's crossing before the
* transient, as the calibration leaves it.
vdd vdd 0 {vdd}
vicm vicm 0 {vicm}
vrd vrd 0 {6/24*vdd}
vbr vbr 0 {45/80*vdd}
vbg vbg 0 {45/80*vdd}

* LO DRIVE ON ITS REAL LOAD
vlop lop_src 0 dc 0 sin(0 {elo} {flo} {lo_start})
vlon lon_src 0 dc 0 sin(0 {elo} {flo} {lo_start} 0 180)
rlop lop_src lop 50
rlon lon_src lon 50
xbuf lop lon dip din vdd 0 lo_buffer
xdrive rf mdp mdn gp gn dip din drvp drvn vbr vrd vicm vdd 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
cwdip dip 0 20f
cwdin din 0 20f
xmatch rfin rf 0 rf_match
rrf rfin 0 50
rtiap mdp vicm 20
rtian mdn vicm 20

* CORE UNDER TEST
* A second copy with its gates on sources, which take the driven core's lower peak
* once the transient has found it. 1 mA into each drain puts a few mV across the switch.
vrfr rfr 0 {vicm}
vgpr gpr 0 0
vgnr gnr 0 0
imdp 0 mdpr dc 0
imdn 0 mdnr dc 0
rrdr rdr vicm 100k
xdut rfr mdpr mdnr gpr gnr 0 0 drvpr drvnr 0 rdr vicm vdd 0 core

.control
save v(gp) v(gn) i(vrd) v(mdpr) v(mdnr)
let period = 1/flo

* CALIBRATED GATE BIAS
* The search ends on the highest code whose replica sinks less than 2 uA at VRD.
let sweep_low = 0.4*supply
let sweep_high = 0.79*supply
dc vbr $&sweep_low $&sweep_high 1m
meas dc vbr_cross when i(vrd)=-2u
let vbg_code = floor(80*vbr_cross/supply - 32)
let vbg_v = (32 + vbg_code)*supply/80
alter vbr dc = $&vbg_v
alter vbg dc = $&vbg_v

* GATE PEAKS, LO RUNNING
* Over 40 whole periods once the gates have settled; the lower of the two peaks sets Ron.
tran 5p 57n 0 5p
let run_start = 40n
let run_stop = run_start + 40*period
meas tran gp_high max v(gp) from=$&run_start to=$&run_stop
meas tran gn_high max v(gn) from=$&run_start to=$&run_stop
let vgate = min(gp_high, gn_high)
echo "vgate = $&vgate"

* ON-RESISTANCE AT THAT PEAK
alter vgpr dc = $&vgate
alter vgnr dc = $&vgate
dc imdp 0 1m 1m
let ronp = (v(mdpr)[1] - v(mdpr)[0]) / 1e-3
dc imdn 0 1m 1m
let ronn = (v(mdnr)[1] - v(mdnr)[0]) / 1e-3
let ronp = dc2.ronp
let ron_ohm = ronp * (ronp ge ronn) + ronn * (ronp lt ronn)
echo "ron_p = $&ronp"
echo "ron_n = $&ronn"
echo "ron_ohm = $&ron_ohm"
.endc
.end
