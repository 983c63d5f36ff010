odimix s11: input reflection at one RF tone, in transient with the LO running
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include include/drive.inc
.include include/rf_port.inc
.param win_start={lo_start+20n} win_stop={lo_start+70n}
.csparam frf={frf}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.save v(src) v(rfin)

.control
set xtrtol=7
* reltol stays at 1e-4 here: at 1e-3 the reflection at tt moved by 0.5 dB.
tran 10p $&win_stop 0 40p
linearize v(src) v(rfin)
wrdata s11.data v(src) v(rfin)
print frf win_start win_stop > s11.params
.endc
