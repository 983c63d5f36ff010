odimix lo_port: differential impedance of the LO input at the LO frequency, LO running at 0 dBm
.include ../cells/lo_buffer.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice

.param plo_dbm=0
.param flo=2.42g
.param elo={0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}
.csparam flo={flo}

* SUPPLY AND BENCH LEVELS
vdd vdd 0 {vdd}
vicm vicm 0 {5/24*vdd}
vbg vbg 0 {45/80*vdd}

* LO PORT AND THE CHAIN ON ITS REAL LOAD
vlop lop_src 0 dc 0 sin(0 {elo} {flo} 0)
vlon lon_src 0 dc 0 sin(0 {elo} {flo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50
xbuf lop lon dip din vdd 0 lo_buffer
xcore vicm mdp mdn gp gn dip din drvp drvn vicm vicm vicm vdd 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
cwdip dip 0 20f
cwdin din 0 20f
rtiap mdp vicm 20
rtian mdn vicm 20

.control
save v(lop) v(lon) i(vlop) i(vlon)
tran 2p 30n 0 5p

* FUNDAMENTALS OVER THE LAST 40 PERIODS
* The input coupling settles within a few ns, so the window opens after 13 ns.
linearize v(lop) v(lon) i(vlop) i(vlon)
let w = 2*pi*flo
let inside = time ge (30n - 40/flo)
let share = mean(inside)
let vd = v(lop) - v(lon)
let id = (i(vlon) - i(vlop))/2
let v_re = 2*mean(vd*cos(w*time)*inside)/share
let v_im = -2*mean(vd*sin(w*time)*inside)/share
let i_re = 2*mean(id*cos(w*time)*inside)/share
let i_im = -2*mean(id*sin(w*time)*inside)/share
let magnitude = i_re^2 + i_im^2
let lo_zin_re_ohm = (v_re*i_re + v_im*i_im)/magnitude
let lo_zin_im_ohm = (v_im*i_re - v_re*i_im)/magnitude
echo "lo_zin_re_ohm = $&lo_zin_re_ohm"
echo "lo_zin_im_ohm = $&lo_zin_im_ohm"
.endc
.end
