bias DAC code step, 16 LSB up and down
.include ../cells/bias_dac.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
vicm vicm 0 {0.21*vdd}

* CODE SEQUENCE
* 0 to 30 ns code 0, to 60 ns code 31, to 180 ns code 8, to 300 ns code 24, then code 8.
vsrc4 src4 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 180n 0 180.1n {vdd} 300n {vdd} 300.1n 0)
vsrc3 src3 0 pwl(0 0 30n 0 30.1n {vdd})
vsrc2 src2 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0)
vsrc1 src1 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0)
vsrc0 src0 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0)
rsrc4 src4 in4 50
rsrc3 src3 in3 50
rsrc2 src2 in2 50
rsrc1 src1 in1 50
rsrc0 src0 in0 50
xbuf4 code4 in4 vdd 0 sg13g2_buf_1
xbuf3 code3 in3 vdd 0 sg13g2_buf_1
xbuf2 code2 in2 vdd 0 sg13g2_buf_1
xbuf1 code1 in1 vdd 0 sg13g2_buf_1
xbuf0 code0 in0 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
iref vdd iref 10u
xdac iref code4 code3 code2 code1 code0 vbr vbg rd_dac ibt_dac vdd_dac 0 bias_dac

* REPLICA LOAD
vrd rd_dac rd 0
xm3 rd vbr vicm 0 sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
cwvbr vbr 0 10f

* GATE NETWORK LOAD
xrgp vbg gp 0 rppd w=1u l=11.4u b=0
xrgn vbg gn 0 rppd w=1u l=11.4u b=0
xcgp gp 0 cap_cmim w=31.6u l=31.6u
xcgn gn 0 cap_cmim w=31.6u l=31.6u

* TIA BIAS DIODE
vibt vdd ibt_top 0
xmibt ibt_dac ibt_dac ibt_top vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.control
save v(vdd) v(vbr) v(vbg) v(code4) i(vdac) i(vrd) i(vibt)
tran 100p 420n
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
meas tran edge_up when v(code4)=supply/2 rise=1 from=170n to=200n
meas tran final_up avg v(vbr) from=280n to=300n
let err_up = abs(v(vbr)-final_up)
meas tran last_up when err_up=half cross=last from=180n to=300n
let settle_up = last_up-edge_up

* DOWN STEP
let edge_down = 1
let last_down = 2
meas tran edge_down when v(code4)=supply/2 fall=1 from=290n to=320n
meas tran final_down avg v(vbr) from=400n to=420n
let err_down = abs(v(vbr)-final_down)
meas tran last_down when err_down=half cross=last from=300n to=420n
let settle_down = last_down-edge_down
let dac_settle_ns = 1e9*max(settle_up, settle_down)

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
echo "vbr_code0 = $&vbr_code0"
echo "vbr_code31 = $&vbr_code31"
echo "vbg_error_lsb = $&vbg_error_lsb"
echo "rd_current_ua = $&rd_current_ua"
echo "ibt_current_ua = $&ibt_current_ua"
echo "dac_power_mw = $&dac_power_mw"
echo "settle_up_ns = $&settle_up"
.endc
.end
