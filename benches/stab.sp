odimix stab: IF amplifier input impedance and power with the mixer at the LO peak
.include ../cells/tia.spice
.include ../cells/vref.spice
.include ../cells/core.spice
.include ../cells/core_caps.spice
.include ../cells/rf_match.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddtia vddtia 0 {vdd}
xvref vicm vrd vocm vdd 0 vref
* The bias DAC's sink is an ideal 20 uA with 1 Mohm beside it. Without the shunt
* the operating point needs gmin stepping to reach the diode at IBT.
ibt ibt 0 20u
rbt ibt 0 1meg

* MIXER, GATES AT THE LO PEAK
vbg vbg 0 {vdd-0.05}
vlo dip 0 0
xcore rf mdp mdn gp gn dip dip drvp drvn 0 vicm vicm vdd 0 core
xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps
xmatch rfin rf 0 rf_match
rsrc rfin 0 50

* IF AMPLIFIER AND LOAD
vsp mdp tinp 0
vsn mdn tinn 0
iinp 0 tinp dc 0 ac 1
iinn 0 tinn dc 0 ac -1
xtia tinp tinn ifp ifn vicm vocm ibt vddtia 0 tia
rload ifp ifn 10k
cload ifp ifn 2p

.control
op
let tia_power_mw = -1000*i(vddtia)*v(vddtia)
print tia_power_mw
ac lin 1 20meg 20meg
let tia_zin_ohm = abs(v(tinp)/(1 + i(vsp)))
print tia_zin_ohm
.endc
.end
