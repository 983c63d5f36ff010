.subckt core RF MDP MDN GP GN DIP DIN DRVP DRVN VBR RD VICM VDD VSS
* Junction areas and perimeters follow the kit's own formulas for w, ng and the
* finger ends (0.34 um at an outer end, 0.38 um between gates). The switches are drawn
* as separate 5 um fingers, so their junctions are those of 24 single fingers.

* SWITCHES
* 24 fingers of 5 um: 6.8 to 10.9 ohm at the lower LO peak (core_ron), Cg 0.13 pF at the calibrated bias
XM1 MDP GP RF VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=40.8p as=40.8p pd=256.3u ps=256.3u
XM2 MDN GN RF VSS sg13_lv_nmos w=120u l=0.13u ng=24 ad=40.8p as=40.8p pd=256.3u ps=256.3u

* REPLICA
* one switch finger; its source returns the target current into VICM
XM3 RD VBR VICM VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* FINAL LO INVERTERS
* 24/63.8 um into about 0.2 pF (Cc in series with the switch gate, and the drains): 33 ps
* edges at tt. A smaller final stage left the duty error common to both sides, which shows
* as skew, too dependent on the corner once the core was drawn. The ratio of 2.66 and the
* stage 3 PMOS in lo_buffer together balance rise and fall.
XMP1 DRVP DIP VDD VDD sg13_lv_pmos w=63.8u l=0.13u ng=22 ad=12.122p as=12.992p pd=72.16u ps=78.56u
XMN1 DRVP DIP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMP2 DRVN DIN VDD VDD sg13_lv_pmos w=63.8u l=0.13u ng=22 ad=12.122p as=12.992p pd=72.16u ps=78.56u
XMN2 DRVN DIN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u

.ends core
