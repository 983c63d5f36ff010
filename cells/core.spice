.subckt core RF MDP MDN GP GN DIP DIN DRVP DRVN VBR RD VICM VDD VSS
* Junction areas and perimeters follow the kit's own formulas for w, ng and the
* finger ends (0.34 um at an outer end, 0.38 um between gates).

* SWITCHES
* 24 fingers of 5 um: 15 ohm at the LO peak, Cg 0.13 pF at the calibrated bias
XM1 MDP GP RF VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
XM2 MDN GN RF VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u

* REPLICA
* one switch finger; its source returns the target current into VICM
XM3 RD VBR VICM VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* FINAL LO INVERTERS
* 12/24 um: under 30 ps edges into Cc in series with the switch gate
XMP1 DRVP DIP VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMN1 DRVP DIP VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XMP2 DRVN DIN VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMN2 DRVN DIN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* WIRE LOADS
CwRF RF VSS 20f
CwMDP MDP VSS 10f
CwMDN MDN VSS 10f
CwGP GP VSS 10f
CwGN GN VSS 10f
CwDRVP DRVP VSS 15f
CwDRVN DRVN VSS 15f
CwRD RD VSS 5f
.ends core
