odimix p1db: gain in five RF power steps, LO running, for the input compression point
.param frf=2.44g plo_dbm=0
.include include/drive.inc
.param win_start=300n win_width=50n win_pitch=60n steps=5
.csparam frf={frf}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_width={win_width}
.csparam win_pitch={win_pitch}
.csparam steps={steps}

* RF STEPS
* The EMF steps 5 ns ahead of each window, so the IF settles inside the guard.
.param p1={sqrt(8*50*1e-3*pwr(10, -30/10))}
.param p2={sqrt(8*50*1e-3*pwr(10, -16/10))}
.param p3={sqrt(8*50*1e-3*pwr(10, -12/10))}
.param p4={sqrt(8*50*1e-3*pwr(10, -8/10))}
.param p5={sqrt(8*50*1e-3*pwr(10, -4/10))}
vamp amp 0 pwl(0 {p1} 355n {p1} 356n {p2} 415n {p2} 416n {p3} 475n {p3} 476n {p4} 535n {p4} 536n {p5})
ramp amp 0 1meg
brf src 0 v = (time > 200n) * v(amp) * sin(6.283185307 * {frf} * (time - 200n))
rrf src rfin 50
.save v(src) v(ifp) v(ifn)

.control
tran 2p 600n
linearize v(src) v(ifp) v(ifn)
wrdata p1db.data v(src) v(ifp) v(ifn)
print frf flo win_start win_width win_pitch steps > p1db.params
.endc
