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
alogic [dclk drst_n dstart dcmp] [ddone dcode4 dcode3 dcode2 dcode1 dcode0] sar_cal
alogicout [ddone dcode4 dcode3 dcode2 dcode1 dcode0] [done_l code4_l code3_l code2_l code1_l code0_l] logic_out
xbufdone DONE done_l vdd 0 sg13g2_buf_1
xbufcode4 CODE4 code4_l vdd 0 sg13g2_buf_1
xbufcode3 CODE3 code3_l vdd 0 sg13g2_buf_1
xbufcode2 CODE2 code2_l vdd 0 sg13g2_buf_1
xbufcode1 CODE1 code1_l vdd 0 sg13g2_buf_1
xbufcode0 CODE0 code0_l vdd 0 sg13g2_buf_1
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sar_cal d_cosim simulation="$ROOT/build/sar_cal_cosim.so"

* REPLICA STAND-IN
* Bench only: 10 mV a code about VRD, falling as the code rises, in place of the DAC and replica.
bstand drive 0 v = {vrd} + 10m*({thr} + 0.5 - (16*v(CODE4) + 8*v(CODE3) + 4*v(CODE2) + 2*v(CODE1) + v(CODE0))/{vdd})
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
save v(CLKBUF) v(START) v(DONE) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(vdd)
* results are kept in variables because every run opens a new plot
set worst = 0
foreach case 1 2
  if $case = 2
    alterparam thr=18
    reset
  end
  tran 10p 200n
  let half = v(vdd)[0]/2
  meas tran bit4 find v(CODE4) at=195n
  meas tran bit3 find v(CODE3) at=195n
  meas tran bit2 find v(CODE2) at=195n
  meas tran bit1 find v(CODE1) at=195n
  meas tran bit0 find v(CODE0) at=195n
  let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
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
