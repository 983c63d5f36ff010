odimix p1db: gain over RF power steps with the LO running, for the input compression point
.param frf=2.44g plo_dbm=0
.include include/drive.inc
.param win_start={lo_start+20n} win_width=50n win_pitch=55n steps=6
.csparam frf={frf}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_width={win_width}
.csparam win_pitch={win_pitch}
.csparam steps={steps}

* RF STEPS
* A small-signal reference at -30 dBm available power, then five 1 dB steps from
* fine_first, which hold the compression point at tt (about -5.0 dBm) about 2 dB from
* either end; the post-processing fails when it lies outside them. The EMF steps 5 ns
* ahead of each window, so the IF settles inside the guard.
.param fine_first=-7
.param p1={sqrt(8*50*1e-3*pwr(10, -30/10))}
.param p2={sqrt(8*50*1e-3*pwr(10, fine_first/10))}
.param p3={sqrt(8*50*1e-3*pwr(10, (fine_first+1)/10))}
.param p4={sqrt(8*50*1e-3*pwr(10, (fine_first+2)/10))}
.param p5={sqrt(8*50*1e-3*pwr(10, (fine_first+3)/10))}
.param p6={sqrt(8*50*1e-3*pwr(10, (fine_first+4)/10))}
.param s2={win_start+win_pitch-5n} s3={s2+win_pitch} s4={s3+win_pitch} s5={s4+win_pitch} s6={s5+win_pitch}
.param run_stop={win_start+(steps-1)*win_pitch+win_width}
.csparam run_stop={run_stop}
vamp amp 0 pwl(0 {p1} {s2} {p1} {s2+1n} {p2} {s3} {p2} {s3+1n} {p3} {s4} {p3} {s4+1n} {p4}
+ {s5} {p4} {s5+1n} {p5} {s6} {p5} {s6+1n} {p6})
ramp amp 0 1meg
brf src 0 v = (time > {rf_start}) * v(amp) * sin(6.283185307 * {frf} * (time - {rf_start}))
rrf src rfin 50
.save v(src) v(ifp) v(ifn)

.control
set xtrtol=7
* reltol 3e-3 keeps the run under 8 minutes.
option reltol=3e-3
tran 10p $&run_stop 0 40p
linearize v(src) v(ifp) v(ifn)
wrdata p1db.data v(src) v(ifp) v(ifn)
print frf flo win_start win_width win_pitch steps > p1db.params
.endc
