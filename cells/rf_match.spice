.subckt rf_match RFIN RF VSS

* SHUNT COIL
* The kit has no inductor model, so the coil is an ideal inductor with the series
* resistance that gives Q = 10 at 2.44 GHz (2*pi*2.44 GHz*1.57 nH/10 = 2.41 ohm).
LM RFIN LMR 1.57n
RLM LMR VSS 2.41

* SERIES CAPACITOR
* 3.3 pF, also the DC block: takes the 9 ohm RF node up to 50 ohm with the coil
XCS RFIN RF cap_cmim w=47u l=47u

* WIRE LOADS
CwRFIN RFIN VSS 30f
.ends rf_match
