.subckt rf_match RFIN RF VSS

* SHUNT COIL
* The kit has no inductor model, so the coil is an ideal inductor with the series
* resistance that gives Q = 10 at 2.44 GHz (2*pi*2.44 GHz*2.61 nH/10 = 4.00 ohm).
LM RFIN LMR 2.61n
RLM LMR VSS 4.00

* SERIES CAPACITOR
* 3.3 pF, also the DC block: with the coil it takes the RF node, 17 - j5 ohm at 2.44 GHz
* in the whole chain with the LO running, up to 50 ohm
XCS RFIN RF cap_cmim w=47u l=47u

* WIRE LOADS
CwRFIN RFIN VSS 30f
.ends rf_match
