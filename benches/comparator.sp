comparator: 1 mV decisions at 0.22 V and 0.33 V common mode
.include ../cells/comparator.spice

.param dv=1m cma=0.22 cmb=0.33

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* The clock starts high so that the comparator begins in its reset phase.
vclk clks 0 pulse({vdd} 0 20n 100p 100p 9.9n 20n)
rclk clks clkb 50
xclk clk clkb vdd 0 sg13g2_buf_1

* INPUTS
* The inputs step 0.5 ns after a rising clock edge. The fourth segment is a two-period
* settling run after the common-mode step and is left unchecked.
vp inps 0 pwl(0 {cma+dv}
+ 70.5n {cma+dv}  70.6n {cma-dv}
+ 130.5n {cma-dv} 130.6n {cma+dv}
+ 190.5n {cma+dv} 190.6n {cmb+dv}
+ 230.5n {cmb+dv} 230.6n {cmb-dv}
+ 290.5n {cmb-dv} 290.6n {cmb+dv}
+ 350.5n {cmb+dv} 350.6n {cmb-dv})
vn inns 0 pwl(0 {cma} 190.5n {cma} 190.6n {cmb})
rp inps inp 25k       $ replica drain
cp inp 0 50f          $ replica and current source drains, wire
rn inns inn 2.5k      $ VRD tap
cn inn 0 2p           $ VRD decoupling

* COMPARATOR
xdut inp inn clk out vdd 0 comparator
cl out 0 10f          $ logic input and wire

* OPERATING POINT
* Newton starts the clock path and the latch at their reset-phase levels. From zero the
* chain of kit cells needed gmin stepping.
.nodeset v(clk)={vdd} v(xdut.clkd)={vdd} v(xdut.clkdd)={vdd} v(xdut.track)={vdd}
+ v(xdut.clk_bar)=0 v(xdut.eq_slow)=0 v(xdut.eq)=0 v(xdut.eq_bar)={vdd}
+ v(xdut.xb)={vdd} v(xdut.yb)={vdd} v(xdut.latch)=0 v(xdut.latchb)={vdd} v(out)=0

.control
save v(clk) v(out) v(inp) v(inn) v(vdd)
tran 10p 420n
let half = v(vdd)[0]/2
* expected decision of each evaluation after a leading copy of the first, 2 where unchecked
compose expect values 1 1 1 1 0 0 0 1 1 1 2 2 0 0 0 1 1 1 0 0 0
let errors = 0
let worst = 0
let k = 1
while k le 20
  let tf = -1
  meas tran tf when v(clk)=$&half fall=$&k
  if tf lt 0
    let errors = errors + 1
  end
  let e = expect[k]
  if e lt 2
    * decision 5 ns after the falling edge, and held through the reset
    let ts = tf + 5n
    let early = -1
    meas tran early find v(out) at=$&ts
    let ts = tf + 15n
    let held = -1
    meas tran held find v(out) at=$&ts
    if early lt 0 or held lt 0
      let errors = errors + 1
    end
    if (early gt half) ne e
      let errors = errors + 1
    end
    if (held gt half) ne e
      let errors = errors + 1
    end
    * delay where the output must change after a checked decision
    let prev = expect[k-1]
    if e ne prev and prev lt 2
      let tc = -1
      meas tran tc when v(out)=$&half td=$&tf cross=1
      let d = tc - tf
      if tc lt 0
        let d = 20n
      end
      if d gt 10n
        let d = 20n
      end
      if d gt worst
        let worst = d
      end
    end
  end
  let k = k + 1
end
let cmp_delay_ns = worst*1e9
let cmp_errors = errors
print cmp_delay_ns
print cmp_errors
.endc
.end
