Two LO buffers on one LO, each on its real load: I/Q delay of the quadrature pair
.include ../cells/lo_buffer.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/rf_match.spice

.param plo_dbm=0
.param flo=2.42g
.param lo_start=1n

* EMF peak from available power: E = sqrt(8*R*P), with R = 100 ohm across the LO pair
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

.csparam supply={vdd}
.csparam flo={flo}
.csparam lo_start={lo_start}

* SUPPLY AND BENCH LEVELS
* Each core's replica has its own RD source, so that the code search sees one replica.
vlo vdd_lo 0 {vdd}
vfin vdd_fin 0 {vdd}
vicm vicm 0 {5/24*vdd}
vrd vrd 0 {6/24*vdd}
vrd2 vrd2 0 {6/24*vdd}
vbr vbr 0 {45/80*vdd}
vbg vbg 0 {45/80*vdd}

* LO PORT
* Both buffers hang on one source pair, as the two buffers of the quadrature pair hang on
* one LO in the delay budget.
vlop lop_src 0 dc 0 sin(0 {elo} {flo} {lo_start})
vlon lon_src 0 dc 0 sin(0 {elo} {flo} {lo_start} 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* FIRST BUFFER AND ITS LOAD
xbuf1 lop lon dip1 din1 vdd_lo 0 lo_buffer
xcore1 rf1 mdp1 mdn1 gp1 gn1 dip1 din1 drvp1 drvn1 vbr vrd vicm vdd_fin 0 core
xcaps1 drvp1 drvn1 gp1 gn1 vbg mdp1 mdn1 0 core_caps
cwdip1 dip1 0 20f
cwdin1 din1 0 20f
cwmdp1 mdp1 0 40f
cwmdn1 mdn1 0 40f
xmatch1 rfin1 rf1 0 rf_match
rrf1 rfin1 0 50
rtiap1 mdp1 vicm 20
rtian1 mdn1 vicm 20

* SECOND BUFFER AND ITS LOAD
xbuf2 lop lon dip2 din2 vdd_lo 0 lo_buffer
xcore2 rf2 mdp2 mdn2 gp2 gn2 dip2 din2 drvp2 drvn2 vbr vrd2 vicm vdd_fin 0 core
xcaps2 drvp2 drvn2 gp2 gn2 vbg mdp2 mdn2 0 core_caps
cwdip2 dip2 0 20f
cwdin2 din2 0 20f
cwmdp2 mdp2 0 40f
cwmdn2 mdn2 0 40f
xmatch2 rfin2 rf2 0 rf_match
rrf2 rfin2 0 50
rtiap2 mdp2 vicm 20
rtian2 mdn2 vicm 20

.control
save v(drvp1) v(drvn1) v(drvp2) v(drvn2) i(vrd)
let period = 1/flo
let half = supply/2

* CALIBRATED GATE BIAS
* As in the lo_buffer bench, on the first core's replica.
let sweep_low = 0.4*supply
let sweep_high = 0.79*supply
dc vbr $&sweep_low $&sweep_high 1m
meas dc vbr_cross when i(vrd)=-2u
let vbg_code = floor(80*vbr_cross/supply - 32)
let vbg_v = (32 + vbg_code)*supply/80
alter vbr dc = $&vbg_v
alter vbg dc = $&vbg_v

* The LO starts at 1 ns with no idle window, and the edges are read from 13 ns over eight
* periods. Read from 30 ns instead, D of sample 1 at tt moved by 0.04 ps.
tran 1p 17n 0 2p
let run_start = 13n

* I/Q DELAY OVER EIGHT PERIODS
* D = (dP1 + dN1) - (dP2 + dN2), once for the P rising and N falling edges and once for
* the P falling and N rising edges. Each edge of the second buffer is searched from half a
* period before the first buffer's, so both are the same edge. Crossings are preset to -1
* because a failed meas keeps its old value; a missing edge makes iq_delay_ps 1000.
let worst_delay = 0
let missed_edges = 0
let start = run_start
let k = 0
dowhile k < 8
  let rp1 = -1
  let fp1 = -1
  let rn1 = -1
  let fn1 = -1
  let rp2 = -1
  let fp2 = -1
  let rn2 = -1
  let fn2 = -1
  meas tran rp1 when v(drvp1)=$&half rise=1 from=$&start
  meas tran fp1 when v(drvp1)=$&half fall=1 from=$&start
  meas tran rn1 when v(drvn1)=$&half rise=1 from=$&start
  meas tran fn1 when v(drvn1)=$&half fall=1 from=$&start
  let from_rp = rp1 - period/2
  let from_fp = fp1 - period/2
  let from_rn = rn1 - period/2
  let from_fn = fn1 - period/2
  meas tran rp2 when v(drvp2)=$&half rise=1 from=$&from_rp
  meas tran fp2 when v(drvp2)=$&half fall=1 from=$&from_fp
  meas tran rn2 when v(drvn2)=$&half rise=1 from=$&from_rn
  meas tran fn2 when v(drvn2)=$&half fall=1 from=$&from_fn
  if rp1 < 0 or fp1 < 0 or rn1 < 0 or fn1 < 0 or rp2 < 0 or fp2 < 0 or rn2 < 0 or fn2 < 0
    let missed_edges = missed_edges + 1
  else
    let rising = (rp1 - rp2) + (fn1 - fn2)
    let falling = (fp1 - fp2) + (rn1 - rn2)
    let worst_delay = max(worst_delay, max(abs(rising), abs(falling))*1e12)
  end
  let start = start + period
  let k = k + 1
end
let iq_delay_ps = worst_delay
if missed_edges > 0
  let iq_delay_ps = 1000
end

echo "iq_delay_ps = $&iq_delay_ps"
echo "missed_edges = $&missed_edges"
.endc
.end
