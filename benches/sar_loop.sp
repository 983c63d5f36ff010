sar_loop: calibration search through d_cosim against a replica stand-in
.include ../cells/comparator.spice

.param thr=13 vrd=0.30

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK, START AND RESET
* The clock starts high so that the comparator begins in its reset phase.
vclk clks 0 pulse({vdd} 0 20n 100p 100p 9.9n 20n)
rclk clks CLK 50
vstart starts 0 pulse(0 {vdd} 20n 100p 100p 19.9n 1)
rstart starts START 50
vrst rsts 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rsts RST_N 50

* LOGIC INTERFACE
xbufclk CLKBUF CLK vdd 0 sg13g2_buf_1
alogicin [CLKBUF RST_N START CMP] [dclk drst_n dstart dcmp] logic_in
alogic [dclk drst_n dstart dcmp] [ddone dcoarse3 dcoarse2 dcoarse1 dcoarse0 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0] sar_cal
alogicout [ddone dcoarse3 dcoarse2 dcoarse1 dcoarse0 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0]
+ [done_l coarse3_l coarse2_l coarse1_l coarse0_l fine7_l fine6_l fine5_l fine4_l fine3_l fine2_l fine1_l fine0_l] logic_out
xbufdone DONE done_l vdd 0 sg13g2_buf_1
xbufcoarse3 COARSE3 coarse3_l vdd 0 sg13g2_buf_1
xbufcoarse2 COARSE2 coarse2_l vdd 0 sg13g2_buf_1
xbufcoarse1 COARSE1 coarse1_l vdd 0 sg13g2_buf_1
xbufcoarse0 COARSE0 coarse0_l vdd 0 sg13g2_buf_1
xbuffine7 FINE7 fine7_l vdd 0 sg13g2_buf_1
xbuffine6 FINE6 fine6_l vdd 0 sg13g2_buf_1
xbuffine5 FINE5 fine5_l vdd 0 sg13g2_buf_1
xbuffine4 FINE4 fine4_l vdd 0 sg13g2_buf_1
xbuffine3 FINE3 fine3_l vdd 0 sg13g2_buf_1
xbuffine2 FINE2 fine2_l vdd 0 sg13g2_buf_1
xbuffine1 FINE1 fine1_l vdd 0 sg13g2_buf_1
xbuffine0 FINE0 fine0_l vdd 0 sg13g2_buf_1
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sar_cal d_cosim simulation="$ROOT/build/sar_cal_cosim.so"

* REPLICA STAND-IN
* Bench only: 10 mV a code about VRD, falling as the code rises, in place of the DAC and replica.
bstand drive 0 v = {vrd} + 10m*({thr} + 0.5 - (8*(v(COARSE1) + 2*v(COARSE2) + 3*v(COARSE3)) + v(FINE1) + 2*v(FINE2) + 3*v(FINE3)
+ + 4*v(FINE4) + 5*v(FINE5) + 6*v(FINE6) + 7*v(FINE7))/{vdd})
rstand drive RD 25k
cstand RD 0 100f       $ 2.5 ns with the replica's output resistance
vvrd vrds 0 {vrd}
rvrd vrds VRD 2.5k     $ VRD tap
cvrd VRD 0 2p          $ VRD decoupling

* COMPARATOR
xcmp RD VRD CLKBUF CMP vdd 0 comparator

* OPERATING POINT
* Newton starts the clock path and the latch at their reset-phase levels. From zero the
* chain of kit cells needed gmin stepping.
.nodeset v(CLKBUF)={vdd} v(xcmp.clkd)={vdd} v(xcmp.clkdd)={vdd} v(xcmp.track)={vdd}
+ v(xcmp.clk_bar)=0 v(xcmp.eq_slow)=0 v(xcmp.eq)=0 v(xcmp.eq_bar)={vdd}
+ v(xcmp.xb)={vdd} v(xcmp.yb)={vdd} v(xcmp.latch)=0 v(xcmp.latchb)={vdd} v(CMP)=0

.control
save v(CLKBUF) v(START) v(DONE) v(vdd)
+ v(COARSE3) v(COARSE2) v(COARSE1) v(COARSE0) v(FINE7) v(FINE6) v(FINE5) v(FINE4) v(FINE3) v(FINE2) v(FINE1) v(FINE0)
* results are kept in variables because every run opens a new plot
set worst = 0
foreach case 1 2
  if $case = 2
    alterparam thr=18
    reset
  end
  tran 10p 200n
  let half = v(vdd)[0]/2
  let code = 0
  let line = 0
  while line < 8
    meas tran fine$&line find v(FINE$&line) at=195n
    let code = code + line * (fine$&line gt half)
    if line < 4
      meas tran coarse$&line find v(COARSE$&line) at=195n
      let code = code + 8 * line * (coarse$&line gt half)
    end
    let line = line + 1
  end
  let tstart = -1
  meas tran tstart when v(START)=$&half rise=1
  let tdone = -1
  meas tran tdone when v(DONE)=$&half rise=1

  * rising clock edges from the start pulse to done
  let cycles = 0
  let k = 1
  while k le 9
    let tedge = -1
    meas tran tedge when v(CLKBUF)=$&half rise=$&k
    if tedge gt tstart and tedge le tdone
      let cycles = cycles + 1
    end
    let k = k + 1
  end
  if tstart lt 0 or tdone lt 0
    let cycles = 99
  end
  if cycles gt $worst
    set worst = "$&cycles"
  end
  set code_$case = "$&code"
end
echo "cal_code_a = $code_1"
echo "cal_code_b = $code_2"
echo "cal_code = $code_1"
echo "cal_cycles = $worst"
.endc
.end
