odimix s11: input reflection at one RF tone, in transient with the LO running
.param frf=2.44g prf_dbm=-30 plo_dbm=0 rf_on=1
.include include/drive.inc
.include include/rf_port.inc
.param win_start={lo_start+40n} win_stop={lo_start+90n}
.csparam frf={frf}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.save v(src) v(rfin)

.control
set xtrtol=7
tran 10p 230n 0 40p
linearize v(src) v(rfin)
wrdata s11.data v(src) v(rfin)
print frf win_start win_stop > s11.params
.endc
