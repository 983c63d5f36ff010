odimix two_tone: two RF tones 10 MHz apart with the LO running, for the transistors' input IP3
.param frf1=2.45g frf2=2.46g prf_dbm=-20 plo_dbm=0
.include include/drive.inc
* IF tones at 30 and 40 MHz put the third-order products at 20 and 50 MHz, clear of the
* second-order lines at 10, 60, 70 and 80 MHz. The 100 ns window holds whole periods of
* every one of them, of both RF tones and of the LO.
.param win_start={lo_start+20n} win_stop={lo_start+120n}
.csparam frf1={frf1}
.csparam frf2={frf2}
.csparam flo={flo}
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam rf_dbm={prf_dbm}

* RF PORT
* Two tones of equal available power behind 50 ohm, from rf_start. reltol 1e-3 leaves an
* error of -74 to -85 dBV peak on the product lines (against runs at 1e-4), so at -20 dBm
* a tone the products stand about 20 dB over it, and a second run at -17 dBm must give the
* same intercept. At -23 dBm the error moved a product by 2 dB.
.param erf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
brf src 0 v = (time > {rf_start}) * {erf} * (sin(6.283185307 * {frf1} * (time - {rf_start}))
+ + sin(6.283185307 * {frf2} * (time - {rf_start})))
rrf src rfin 50
.save v(src) v(ifp) v(ifn)

.control
set xtrtol=7
option reltol=1e-3
tran 10p $&win_stop 0 40p
linearize v(src) v(ifp) v(ifn)
wrdata two_tone.data v(src) v(ifp) v(ifn)
print frf1 frf2 flo win_start win_stop rf_dbm > two_tone.params
.endc
