LO buffer on its real load: the core's final inverters and switches through core_caps
.include ../cells/lo_buffer.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/rf_match.spice

.param plo_dbm=0
.param flo=2.42g
.param lo_start=20n

* EMF peak from available power: E = sqrt(8*R*P), with R = 100 ohm across the LO pair
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

.csparam supply={vdd}
.csparam plo_dbm={plo_dbm}
.csparam flo={flo}
.csparam lo_start={lo_start}

* SUPPLY AND BENCH LEVELS
* The two supplies feed the LO chain and the core's final inverters alone, so their currents
* are the chains' power. The final inverters have their own source to show that they are off
* with the LO idle.
* VICM and VRD are the vref ratios. VBR and VBG start at code 13 and are moved to the
* replica's crossing before the transient.
vlo vdd_lo 0 {vdd}
vfin vdd_fin 0 {vdd}
vicm vicm 0 {5/24*vdd}
vrd vrd 0 {6/24*vdd}
vbr vbr 0 {45/80*vdd}
vbg vbg 0 {45/80*vdd}

* LO PORT
vlop lop_src 0 dc 0 sin(0 {elo} {flo} {lo_start})
vlon lon_src 0 dc 0 sin(0 {elo} {flo} {lo_start} 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* DEVICE UNDER TEST
xbuf lop lon dip din vdd_lo 0 lo_buffer
xcore rf mdp mdn gp gn dip din drvp drvn vbr vrd vicm vdd_fin 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
cwdip dip 0 20f
cwdin din 0 20f
cwmdp mdp 0 40f
cwmdn mdn 0 40f

* RF PORT AND IF AMPLIFIER STAND-IN
* 20 ohm to VICM stands in for each TIA input. The match ends in a silent 50 ohm source.
xmatch rfin rf 0 rf_match
rrf rfin 0 50
rtiap mdp vicm 20
rtian mdn vicm 20

.control
save v(drvp) v(drvn) v(gp) v(gn) i(vlo) i(vfin) i(vrd)
let period = 1/flo
let half = supply/2

* CALIBRATED GATE BIAS
* The search ends on the highest code whose replica sinks less than 2 uA at VRD, so VBG
* is that code's tap of the (32+n)/80 string.
let sweep_low = 0.4*supply
let sweep_high = 0.79*supply
dc vbr $&sweep_low $&sweep_high 1m
meas dc vbr_cross when i(vrd)=-2u
let vbg_code = floor(80*vbr_cross/supply - 32)
let vbg_v = (32 + vbg_code)*supply/80
print vbg_code vbg_v
alter vbr dc = $&vbg_v
alter vbg dc = $&vbg_v

* Steps of at most 2 ps: against 1 ps at tt the edges moved by 0.15 ps, duty, skew and
* power by under 0.1 %, in 60 % of the time.
tran 1p 49n 0 2p

* POWER, IDLE AND RUNNING
* Idle from 10 ns, running over 20 whole periods once the gates have settled.
let run_start = 40n
let run_stop = run_start + 20*period
meas tran idle_buffer avg i(vlo) from=10n to=20n
meas tran idle_final avg i(vfin) from=10n to=20n
meas tran run_buffer avg i(vlo) from=$&run_start to=$&run_stop
meas tran run_final avg i(vfin) from=$&run_start to=$&run_stop
let idle_current = idle_buffer + idle_final
let run_current = run_buffer + run_final
let lo_idle_power_mw = -1e3*supply*idle_current
let final_idle_ua = -1e6*idle_final
let lo_power_mw = -1e3*supply*run_current
let lo_idle_ratio = idle_current/run_current

* GATE SWING
meas tran gp_low min v(gp) from=$&run_start to=$&run_stop
meas tran gn_low min v(gn) from=$&run_start to=$&run_stop
meas tran gp_high max v(gp) from=$&run_start to=$&run_stop
meas tran gn_high max v(gn) from=$&run_start to=$&run_stop
let gate_low_v = min(gp_low, gn_low)
let gate_high_v = max(gp_high, gn_high)

* DUTY, SKEW, EDGES AND SWING OVER EIGHT PERIODS
* Skew is each P edge against the opposite N edge, folded into one period. Each crossing
* is preset to -1 because a failed meas keeps its old value: a period with a missing edge
* counts in missed_edges and makes duty_pct 0 and skew_ps and drv_edge_ps 1000.
let worst_duty = 50
let worst_skew = 0
let worst_edge = 0
let worst_swing = 1
let missed_edges = 0
let low_level = 0.1*supply
let high_level = 0.9*supply
let start = run_start
let k = 0
dowhile k < 8
  let rp = -1
  let fp = -1
  let rp2 = -1
  let rn = -1
  let fn = -1
  let rn2 = -1
  meas tran rp when v(drvp)=$&half rise=1 from=$&start
  meas tran fp when v(drvp)=$&half fall=1 from=$&rp
  meas tran rp2 when v(drvp)=$&half rise=1 from=$&fp
  meas tran rn when v(drvn)=$&half rise=1 from=$&start
  meas tran fn when v(drvn)=$&half fall=1 from=$&rn
  meas tran rn2 when v(drvn)=$&half rise=1 from=$&fn
  if rp < 0 or fp < 0 or rp2 < 0 or rn < 0 or fn < 0 or rn2 < 0
    let missed_edges = missed_edges + 1
    let rp2 = rp + period
    let rn2 = rn + period
  end
  let dp = 100*(fp - rp)/(rp2 - rp)
  let dn = 100*(fn - rn)/(rn2 - rn)
  if abs(dp - 50) > abs(worst_duty - 50)
    let worst_duty = dp
  end
  if abs(dn - 50) > abs(worst_duty - 50)
    let worst_duty = dn
  end
  let s1 = (fn - rp)/period
  let s1 = s1 - floor(s1 + 0.5)
  let s2 = (rn - fp)/period
  let s2 = s2 - floor(s2 + 0.5)
  let worst_skew = max(worst_skew, max(abs(s1), abs(s2))*period*1e12)

  meas tran r10 when v(drvp)=$&low_level rise=1 from=$&start
  meas tran r90 when v(drvp)=$&high_level rise=1 from=$&r10
  meas tran f90 when v(drvp)=$&high_level fall=1 from=$&start
  meas tran f10 when v(drvp)=$&low_level fall=1 from=$&f90
  let worst_edge = max(worst_edge, max(r90 - r10, f10 - f90)*1e12)
  meas tran r10 when v(drvn)=$&low_level rise=1 from=$&start
  meas tran r90 when v(drvn)=$&high_level rise=1 from=$&r10
  meas tran f90 when v(drvn)=$&high_level fall=1 from=$&start
  meas tran f10 when v(drvn)=$&low_level fall=1 from=$&f90
  let worst_edge = max(worst_edge, max(r90 - r10, f10 - f90)*1e12)

  let stop = start + period
  meas tran top_p max v(drvp) from=$&start to=$&stop
  meas tran bottom_p min v(drvp) from=$&start to=$&stop
  meas tran top_n max v(drvn) from=$&start to=$&stop
  meas tran bottom_n min v(drvn) from=$&start to=$&stop
  let worst_swing = min(worst_swing, min(top_p - bottom_p, top_n - bottom_n)/supply)

  let start = start + period
  let k = k + 1
end
let duty_pct = worst_duty
let skew_ps = worst_skew
let drv_edge_ps = worst_edge
let swing_ratio = worst_swing
if missed_edges > 0
  let duty_pct = 0
  let skew_ps = 1000
  let drv_edge_ps = 1000
end

echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "drv_edge_ps = $&drv_edge_ps"
echo "swing_ratio = $&swing_ratio"
echo "missed_edges = $&missed_edges"
echo "lo_power_mw = $&lo_power_mw"
echo "lo_idle_power_mw = $&lo_idle_power_mw"
echo "lo_idle_ratio = $&lo_idle_ratio"
echo "final_idle_ua = $&final_idle_ua"
echo "gate_low_v = $&gate_low_v"
echo "gate_high_v = $&gate_high_v"
.endc
.end
