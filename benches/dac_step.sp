bias DAC code step, 16 LSB and 1 LSB up and down, into the replica and the switch gates
.include ../cells/bias_dac.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/vref.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdd_dac 0 {vdd}

* CODE SEQUENCE
* 0 to 30 ns code 0, to 60 ns code 31, to 180 ns code 8, to 300 ns code 24, to 420 ns
* code 8, to 480 ns code 15, to 540 ns code 16, then code 15. The 15 and 16 steps change
* both the group and the tap, the worst case of a 1 LSB step. Each select line comes
* from a kit buffer, as from the logic, and line 0 of each set is active low.
vsrc_fine0 src_fine0 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 420n 0 420.1n {vdd} 480n {vdd} 480.1n 0 540n 0 540.1n {vdd})
vsrc_fine1 src_fine1 0 pwl(0 0)
vsrc_fine2 src_fine2 0 pwl(0 0)
vsrc_fine3 src_fine3 0 pwl(0 0)
vsrc_fine4 src_fine4 0 pwl(0 0)
vsrc_fine5 src_fine5 0 pwl(0 0)
vsrc_fine6 src_fine6 0 pwl(0 0)
vsrc_fine7 src_fine7 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 420n 0 420.1n {vdd} 480n {vdd} 480.1n 0 540n 0 540.1n {vdd})
vsrc_coarse0 src_coarse0 0 pwl(0 0 30n 0 30.1n {vdd})
vsrc_coarse1 src_coarse1 0 pwl(0 0 60n 0 60.1n {vdd} 180n {vdd} 180.1n 0 300n 0 300.1n {vdd} 480n {vdd} 480.1n 0 540n 0 540.1n {vdd})
vsrc_coarse2 src_coarse2 0 pwl(0 0 480n 0 480.1n {vdd} 540n {vdd} 540.1n 0)
vsrc_coarse3 src_coarse3 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 180n 0 180.1n {vdd} 300n {vdd} 300.1n 0)
rsrc_fine0 src_fine0 in_fine0 50
rsrc_fine1 src_fine1 in_fine1 50
rsrc_fine2 src_fine2 in_fine2 50
rsrc_fine3 src_fine3 in_fine3 50
rsrc_fine4 src_fine4 in_fine4 50
rsrc_fine5 src_fine5 in_fine5 50
rsrc_fine6 src_fine6 in_fine6 50
rsrc_fine7 src_fine7 in_fine7 50
rsrc_coarse0 src_coarse0 in_coarse0 50
rsrc_coarse1 src_coarse1 in_coarse1 50
rsrc_coarse2 src_coarse2 in_coarse2 50
rsrc_coarse3 src_coarse3 in_coarse3 50
xbuf_fine0 fine0 in_fine0 vdd 0 sg13g2_buf_1
xbuf_fine1 fine1 in_fine1 vdd 0 sg13g2_buf_1
xbuf_fine2 fine2 in_fine2 vdd 0 sg13g2_buf_1
xbuf_fine3 fine3 in_fine3 vdd 0 sg13g2_buf_1
xbuf_fine4 fine4 in_fine4 vdd 0 sg13g2_buf_1
xbuf_fine5 fine5 in_fine5 vdd 0 sg13g2_buf_1
xbuf_fine6 fine6 in_fine6 vdd 0 sg13g2_buf_1
xbuf_fine7 fine7 in_fine7 vdd 0 sg13g2_buf_1
xbuf_coarse0 coarse0 in_coarse0 vdd 0 sg13g2_buf_1
xbuf_coarse1 coarse1 in_coarse1 vdd 0 sg13g2_buf_1
xbuf_coarse2 coarse2 in_coarse2 vdd 0 sg13g2_buf_1
xbuf_coarse3 coarse3 in_coarse3 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
iref vdd iref 10u
xdac iref fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse3 coarse2 coarse1 coarse0
+ vbr vbg rd_dac ibt_dac vdd_dac 0 bias_dac

* REFERENCE STRING
xref vicm vrd vocm vdd 0 vref

* REPLICA AND SWITCH GATES
* The idle LO buffer rests its outputs at opposite rails. The resistors stand in for the
* DC path of the TIA inputs.
vrd rd_dac rd 0
xcore rf mdp mdn gp gn 0 vdd drvp drvn vbr rd vicm vdd 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
rtiap mdp vicm 1k
rtian mdn vicm 1k
rrf rf vicm 10k
cwvbr vbr 0 10f
cwvbg vbg 0 20f
cwrd rd 0 10f
cwvicm vicm 0 30f
cwvrd vrd 0 20f
cwvocm vocm 0 30f

* TIA BIAS DIODE
vibt vdd ibt_top 0
xmibt ibt_dac ibt_dac ibt_top vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* OPERATING POINT
* Newton starts the select lines at code 0 and the mirrors and the replica drain near their
* levels at code 0. From zero the line drivers and, at slow_cold, the mirrors needed gmin
* stepping.
.nodeset v(iref)={0.5*vdd} v(xdac.pgate)={0.7*vdd} v(rd)={vdd} v(rd_dac)={vdd}
.nodeset v(fine0)=0 v(xdac.fine0_gate)=0 v(fine1)=0 v(xdac.fine1_gate)={vdd} v(fine2)=0
+ v(xdac.fine2_gate)={vdd} v(fine3)=0 v(xdac.fine3_gate)={vdd} v(fine4)=0
+ v(xdac.fine4_gate)={vdd} v(fine5)=0 v(xdac.fine5_gate)={vdd} v(fine6)=0
+ v(xdac.fine6_gate)={vdd} v(fine7)=0 v(xdac.fine7_gate)={vdd} v(coarse0)=0
+ v(xdac.coarse0_gate)=0 v(coarse1)=0 v(xdac.coarse1_gate)={vdd} v(coarse2)=0
+ v(xdac.coarse2_gate)={vdd} v(coarse3)=0 v(xdac.coarse3_gate)={vdd}

.control
save v(vdd) v(vbr) v(vbg) v(coarse2) v(coarse3) i(vdac) i(vrd) i(vibt)
tran 100p 600n
let supply = v(vdd)[0]
let lsb = 0.0125*supply
let half = lsb/2

* CODE 0 AND 31
meas tran vbr0 avg v(vbr) from=20n to=30n
meas tran vbr31 avg v(vbr) from=50n to=60n
let vbr_code0 = vbr0/supply
let vbr_code31 = vbr31/supply

* UP STEP
let edge_up = 1
let last_up = 2
meas tran edge_up when v(coarse3)=supply/2 rise=1 from=170n to=200n
meas tran final_up avg v(vbr) from=280n to=300n
let err_up = abs(v(vbr)-final_up)
meas tran last_up when err_up=half cross=last from=180n to=300n
let settle_up = last_up-edge_up

* DOWN STEP
let edge_down = 1
let last_down = 2
meas tran edge_down when v(coarse3)=supply/2 fall=1 from=290n to=320n
meas tran final_down avg v(vbr) from=400n to=420n
let err_down = abs(v(vbr)-final_down)
meas tran last_down when err_down=half cross=last from=300n to=420n
let settle_down = last_down-edge_down
let dac_settle_ns = 1e9*max(settle_up, settle_down)

* 1 LSB UP, CODE 15 TO 16
let edge_up1 = 1
let last_up1 = 2
meas tran edge_up1 when v(coarse2)=supply/2 rise=1 from=470n to=500n
meas tran final_up1 avg v(vbr) from=520n to=540n
let err_up1 = abs(v(vbr)-final_up1)
meas tran last_up1 when err_up1=half cross=last from=480n to=540n
let settle_up1_ns = 1e9*(last_up1-edge_up1)

* 1 LSB DOWN, CODE 16 TO 15
let edge_down1 = 1
let last_down1 = 2
meas tran edge_down1 when v(coarse2)=supply/2 fall=1 from=530n to=560n
meas tran final_down1 avg v(vbr) from=580n to=600n
let err_down1 = abs(v(vbr)-final_down1)
meas tran last_down1 when err_down1=half cross=last from=540n to=600n
let settle_down1_ns = 1e9*(last_down1-edge_down1)
let step_1lsb = (final_up1-final_down1)/lsb

* GATE STRING AGAINST REPLICA STRING
meas tran vbg_up find v(vbg) at=280n
meas tran vbr_up find v(vbr) at=280n
meas tran vbg_down find v(vbg) at=400n
meas tran vbr_down find v(vbr) at=400n
let vbg_error_lsb = max(abs(vbg_up-vbr_up), abs(vbg_down-vbr_down))/lsb

* CURRENTS AND POWER
meas tran rd_amp avg i(vrd) from=50n to=60n
meas tran ibt_amp avg i(vibt) from=160n to=180n
meas tran dac_amp avg i(vdac) from=160n to=180n
let rd_current_ua = 1e6*rd_amp
let ibt_current_ua = 1e6*ibt_amp
let dac_power_mw = 1e3*supply*(-dac_amp+10e-6+ibt_amp)

echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_settle_1lsb_up_ns = $&settle_up1_ns"
echo "dac_settle_1lsb_down_ns = $&settle_down1_ns"
echo "dac_step_15_16_lsb = $&step_1lsb"
echo "vbr_code0 = $&vbr_code0"
echo "vbr_code31 = $&vbr_code31"
echo "vbg_error_lsb = $&vbg_error_lsb"
echo "rd_current_ua = $&rd_current_ua"
echo "ibt_current_ua = $&ibt_current_ua"
echo "dac_power_mw = $&dac_power_mw"
.endc
.end
