odimix two_tone: two RF tones 10 MHz apart at two powers with the LO running, for the transistors' input IP3
.param frf1=2.44g frf2=2.45g prf_low=-26 prf_high=-20 plo_dbm=0
.include include/drive.inc
* Each 100 ns window holds whole periods of both tones, the LO, the IF tones (20 and 30
* MHz) and the third-order products (10 and 40 MHz). The second window is 6 dB higher, so
* the second-order products that fall on the same IF lines can be told apart by slope.
.param win_start={lo_start+20n} win_width=100n win_pitch=120n
.csparam frf1={frf1}
.csparam frf2={frf2}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_width={win_width}
.csparam win_pitch={win_pitch}
.param run_stop={win_start+win_pitch+win_width}
.csparam run_stop={run_stop}

* RF PORT
* Two tones of equal available power behind 50 ohm, from rf_start. The EMF steps 20 ns
* ahead of the second window: with 5 ns the step's own transient at the IF outweighed the
* products.
.param elow={sqrt(8*50*1e-3*pwr(10, prf_low/10))}
.param ehigh={sqrt(8*50*1e-3*pwr(10, prf_high/10))}
.param step={win_start+win_pitch-20n}
vamp amp 0 pwl(0 {elow} {step} {elow} {step+1n} {ehigh})
ramp amp 0 1meg
brf src 0 v = (time > {rf_start}) * v(amp) * (sin(6.283185307 * {frf1} * (time - {rf_start}))
+ + sin(6.283185307 * {frf2} * (time - {rf_start})))
rrf src rfin 50
.save v(src) v(ifp) v(ifn)

.control
set xtrtol=7
option reltol=1e-3
tran 10p $&run_stop 0 40p
linearize v(src) v(ifp) v(ifn)
wrdata two_tone.data v(src) v(ifp) v(ifn)
print frf1 frf2 flo win_start win_width win_pitch > two_tone.params
.endc
