odimix core_ron: each switch's on-resistance at the LO peak, the drawn core alone
.param vicm={0.21*vdd}
vdd vdd 0 {vdd}
vicm vicm 0 {vicm}
vrf rf 0 {vicm}
vgp gp 0 {vgate}
vgn gn 0 {vgate}
* 1 mA into each drain, a few mV across the switch
imdp 0 mdp dc 0
imdn 0 mdn dc 0
vdi dip 0 0
vdin din 0 0
vbr vbr 0 0
rrd rd vicm 100k
xdut rf mdp mdn gp gn dip din drvp drvn vbr rd vicm vdd 0 core

.control
dc imdp 0 1m 1m
let ronp = (v(mdp)[1] - v(mdp)[0]) / 1e-3
dc imdn 0 1m 1m
let ronn = (v(mdn)[1] - v(mdn)[0]) / 1e-3
let ronp = dc1.ronp
let ron_ohm = ronp * (ronp ge ronn) + ronn * (ronp lt ronn)
echo "ron_p = $&ronp"
echo "ron_n = $&ronn"
echo "ron_ohm = $&ron_ohm"
.endc
.end
