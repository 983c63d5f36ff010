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
* 16/42 um into about 0.2 pF (Cc in series with the switch gate, and the drains): 41 ps
* edges at tt. The ratio of 2.6 gives equal rise and fall, which the skew needs.
XMP1 DRVP DIP VDD VDD sg13_lv_pmos w=42u l=0.13u ng=14 ad=7.98p as=8.88p pd=47.32u ps=53.92u
XMN1 DRVP DIP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMP2 DRVN DIN VDD VDD sg13_lv_pmos w=42u l=0.13u ng=14 ad=7.98p as=8.88p pd=47.32u ps=53.92u
XMN2 DRVN DIN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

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
