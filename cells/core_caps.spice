.subckt core_caps DRVP DRVN GP GN VBG MDP MDN VSS

* GATE COUPLING
* 1.0 pF, 7.5 times the switch gate at the calibrated bias: 87 % of the LO swing reaches the gate
XCCP DRVP GP cap_cmim w=26u l=26u
XCCN DRVN GN cap_cmim w=26u l=26u

* GATE BIAS
* 2.9 kohm: Rg*(Cc+Cg) = 3.3 ns, so the gates settle within 17 ns when the LO starts
XRGP VBG GP VSS rppd w=0.5u l=5.5u b=0
XRGN VBG GN VSS rppd w=0.5u l=5.5u b=0

* DRAIN CAPACITORS
* 5 pF to VSS, 13 ohm at the RF, so the RF and LO currents return here and not through the TIA
XCDP MDP VSS cap_cmim w=58u l=58u
XCDN MDN VSS cap_cmim w=58u l=58u
.ends core_caps
