odimix tia_recover: IF amplifier released from outputs forced to VDD, switches off
.include ../cells/tia.spice
.include ../cells/vref.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/rf_match.spice
.include ../cells/bias_dac.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
xvref vicm vrd vocm vdd 0 vref
iref 0 iref 10u

* MIXER, SWITCHES OFF AT CODE 0
* Every select line low selects code 0, whose lines 0 are active low.
vselect select 0 0
xdac iref select select select select select select select select select select select select
+ vbr vbg rd ibt vdd 0 bias_dac
vlo dip 0 0
xcore rf mdp mdn gp gn dip dip drvp drvn vbr rd vicm vdd 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
xmatch rfin rf 0 rf_match
rsrc rfin 0 50

* IF AMPLIFIER AND LOAD
xtia mdp mdn ifp ifn vicm vocm ibt vdd 0 tia
rload ifp ifn 10k
cload ifp ifn 2p

* FORCING SWITCHES, OPEN AT 50 NS
vhold hold 0 pwl(0 1 50n 1 51n 0)
sp ifp vdd hold 0 force
sn ifn vdd hold 0 force
.model force sw vt=0.5 vh=0.1 ron=1 roff=1g

.save v(ifp) v(ifn) v(vocm)
.control
* The largest step is 1 ns, not the 20 ps that ngspice takes from the print step: the
* recovery time at tt moved by 0.05 ns, in a twentieth of the time.
tran 20p 400n 0 1n
let limit = 0.02*v(vocm)
let errp = abs(v(ifp) - v(vocm))
let errn = abs(v(ifn) - v(vocm))
let err = errp
let err = (errp gt errn) * errp + (errp le errn) * errn
* last moment either output is out of the 2 % band
meas tran t_out when err=limit cross=last
let tia_recover_ns = 1e9*(t_out - 50n)
if err[length(err)-1] gt limit[length(limit)-1]
  let tia_recover_ns = 1e6
end
meas tran ripple_dm pp v(ifp) from=200n to=400n
print tia_recover_ns
.endc
.end
