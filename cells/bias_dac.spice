.subckt bias_dac IREF FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE3 COARSE2 COARSE1 COARSE0 VBR VBG RD IBT VDD VSS
* Junction areas follow the kit finger formulas (0.34u end and 0.38u shared diffusions), so a
* single finger has ad=as=w*0.34u and pd=ps=2*(w+0.34u). Fingers stay at 4u or less because wider
* single fingers of sg13_lv_pmos model far more resistance than their width predicts.

* CURRENT MIRRORS
* Units of NMOS w=2u l=4u and PMOS w=4u l=4u: long channels for matching, and about 0.2 V of
* overdrive so the copies track the diodes within 5 % over the drain compliance.
xmref IREF IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; diode, 10 uA from the bench
xmfeed pgate IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 10 uA into the PMOS diode
xmpd0 pgate pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; five units at 2 uA each
xmpd1 pgate pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpd2 pgate pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpd3 pgate pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpd4 pgate pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrd RD pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; one unit, 2 uA down to Vsd = 0.2 V
xmbt0 IBT IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; two units, 20 uA down to 0.3 V
xmbt1 IBT IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SELECT LINE DRIVERS
* The logic decodes the code into one-hot lines, a tap within each group of eight (FINE)
* and the group (COARSE), so every tap reaches its output through two switches. A tree
* of five levels took 124 switches and 25 drivers, all evaluated at every time step
* while the LO runs. The switches are PMOS and the lines active high but for line 0 of
* each set, which is active low so that the logic's all-zero state selects code 0 and no
* output floats. Line 0 therefore passes a buffer, the others an inverter.
xbfine0 fine0_gate FINE0 VDD VSS sg13g2_buf_8  ; four PMOS of 8u and four of 32u a line
xifine1 fine1_gate FINE1 VDD VSS sg13g2_inv_8
xifine2 fine2_gate FINE2 VDD VSS sg13g2_inv_8
xifine3 fine3_gate FINE3 VDD VSS sg13g2_inv_8
xifine4 fine4_gate FINE4 VDD VSS sg13g2_inv_8
xifine5 fine5_gate FINE5 VDD VSS sg13g2_inv_8
xifine6 fine6_gate FINE6 VDD VSS sg13g2_inv_8
xifine7 fine7_gate FINE7 VDD VSS sg13g2_inv_8
xbcoarse0 coarse0_gate COARSE0 VDD VSS sg13g2_buf_4  ; PMOS of 16u and 64u a line
xicoarse1 coarse1_gate COARSE1 VDD VSS sg13g2_inv_4
xicoarse2 coarse2_gate COARSE2 VDD VSS sg13g2_inv_4
xicoarse3 coarse3_gate COARSE3 VDD VSS sg13g2_inv_4

* REPLICA STRING
* 80 units of about 100 ohm (8 kohm, 180 uW at 1.2 V): 32 below tap 0, 31 between the taps
* and 17 above tap 31, so code n sits at (32+n)/80 of VDD. Below tap 0 and above tap 31
* the units are one resistor each, whose length gives 32 and 17 units with their two heads
* (50 and 26.43 um), because 47 more instances a string cost run time and
* carry no tap.
xrreplow VSS rep_tap0 VSS rppd w=4u l=50u b=0  ; 32 units
xrrep0 rep_tap0 rep_tap1 VSS rppd w=4u l=1.3u b=0
xrrep1 rep_tap1 rep_tap2 VSS rppd w=4u l=1.3u b=0
xrrep2 rep_tap2 rep_tap3 VSS rppd w=4u l=1.3u b=0
xrrep3 rep_tap3 rep_tap4 VSS rppd w=4u l=1.3u b=0
xrrep4 rep_tap4 rep_tap5 VSS rppd w=4u l=1.3u b=0
xrrep5 rep_tap5 rep_tap6 VSS rppd w=4u l=1.3u b=0
xrrep6 rep_tap6 rep_tap7 VSS rppd w=4u l=1.3u b=0
xrrep7 rep_tap7 rep_tap8 VSS rppd w=4u l=1.3u b=0
xrrep8 rep_tap8 rep_tap9 VSS rppd w=4u l=1.3u b=0
xrrep9 rep_tap9 rep_tap10 VSS rppd w=4u l=1.3u b=0
xrrep10 rep_tap10 rep_tap11 VSS rppd w=4u l=1.3u b=0
xrrep11 rep_tap11 rep_tap12 VSS rppd w=4u l=1.3u b=0
xrrep12 rep_tap12 rep_tap13 VSS rppd w=4u l=1.3u b=0
xrrep13 rep_tap13 rep_tap14 VSS rppd w=4u l=1.3u b=0
xrrep14 rep_tap14 rep_tap15 VSS rppd w=4u l=1.3u b=0
xrrep15 rep_tap15 rep_tap16 VSS rppd w=4u l=1.3u b=0
xrrep16 rep_tap16 rep_tap17 VSS rppd w=4u l=1.3u b=0
xrrep17 rep_tap17 rep_tap18 VSS rppd w=4u l=1.3u b=0
xrrep18 rep_tap18 rep_tap19 VSS rppd w=4u l=1.3u b=0
xrrep19 rep_tap19 rep_tap20 VSS rppd w=4u l=1.3u b=0
xrrep20 rep_tap20 rep_tap21 VSS rppd w=4u l=1.3u b=0
xrrep21 rep_tap21 rep_tap22 VSS rppd w=4u l=1.3u b=0
xrrep22 rep_tap22 rep_tap23 VSS rppd w=4u l=1.3u b=0
xrrep23 rep_tap23 rep_tap24 VSS rppd w=4u l=1.3u b=0
xrrep24 rep_tap24 rep_tap25 VSS rppd w=4u l=1.3u b=0
xrrep25 rep_tap25 rep_tap26 VSS rppd w=4u l=1.3u b=0
xrrep26 rep_tap26 rep_tap27 VSS rppd w=4u l=1.3u b=0
xrrep27 rep_tap27 rep_tap28 VSS rppd w=4u l=1.3u b=0
xrrep28 rep_tap28 rep_tap29 VSS rppd w=4u l=1.3u b=0
xrrep29 rep_tap29 rep_tap30 VSS rppd w=4u l=1.3u b=0
xrrep30 rep_tap30 rep_tap31 VSS rppd w=4u l=1.3u b=0
xrrephigh rep_tap31 VDD VSS rppd w=4u l=26.43u b=0  ; 17 units

* REPLICA SELECT
* PMOS switches alone, each with its bulk on its output side so that no body effect adds
* to its threshold. The taps lie at 0.4 to 0.79 VDD, so every switch has at least 0.4 VDD
* of gate drive. cwrep* is a group node's n-wells and wire.
xprepf0 rep_group0 fine0_gate rep_tap0 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 8u: the replica gate is the only load
xprepf1 rep_group0 fine1_gate rep_tap1 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf2 rep_group0 fine2_gate rep_tap2 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf3 rep_group0 fine3_gate rep_tap3 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf4 rep_group0 fine4_gate rep_tap4 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf5 rep_group0 fine5_gate rep_tap5 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf6 rep_group0 fine6_gate rep_tap6 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf7 rep_group0 fine7_gate rep_tap7 rep_group0 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
cwrep0 rep_group0 VSS 4f
xprepf8 rep_group1 fine0_gate rep_tap8 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf9 rep_group1 fine1_gate rep_tap9 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf10 rep_group1 fine2_gate rep_tap10 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf11 rep_group1 fine3_gate rep_tap11 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf12 rep_group1 fine4_gate rep_tap12 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf13 rep_group1 fine5_gate rep_tap13 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf14 rep_group1 fine6_gate rep_tap14 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf15 rep_group1 fine7_gate rep_tap15 rep_group1 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
cwrep1 rep_group1 VSS 4f
xprepf16 rep_group2 fine0_gate rep_tap16 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf17 rep_group2 fine1_gate rep_tap17 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf18 rep_group2 fine2_gate rep_tap18 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf19 rep_group2 fine3_gate rep_tap19 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf20 rep_group2 fine4_gate rep_tap20 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf21 rep_group2 fine5_gate rep_tap21 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf22 rep_group2 fine6_gate rep_tap22 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf23 rep_group2 fine7_gate rep_tap23 rep_group2 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
cwrep2 rep_group2 VSS 4f
xprepf24 rep_group3 fine0_gate rep_tap24 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf25 rep_group3 fine1_gate rep_tap25 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf26 rep_group3 fine2_gate rep_tap26 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf27 rep_group3 fine3_gate rep_tap27 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf28 rep_group3 fine4_gate rep_tap28 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf29 rep_group3 fine5_gate rep_tap29 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf30 rep_group3 fine6_gate rep_tap30 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xprepf31 rep_group3 fine7_gate rep_tap31 rep_group3 sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
cwrep3 rep_group3 VSS 4f
xprepc0 VBR coarse0_gate rep_group0 VBR sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; 16u: eight fine drains on each group node
xprepc1 VBR coarse1_gate rep_group1 VBR sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprepc2 VBR coarse2_gate rep_group2 VBR sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprepc3 VBR coarse3_gate rep_group3 VBR sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep VBR VSS 4f

* GATE STRING
* 80 units of about 200 ohm (16 kohm, 90 uW at 1.2 V), laid out as the replica string.
xrgatelow VSS gate_tap0 VSS rppd w=2u l=50u b=0  ; 32 units
xrgate0 gate_tap0 gate_tap1 VSS rppd w=2u l=1.3u b=0
xrgate1 gate_tap1 gate_tap2 VSS rppd w=2u l=1.3u b=0
xrgate2 gate_tap2 gate_tap3 VSS rppd w=2u l=1.3u b=0
xrgate3 gate_tap3 gate_tap4 VSS rppd w=2u l=1.3u b=0
xrgate4 gate_tap4 gate_tap5 VSS rppd w=2u l=1.3u b=0
xrgate5 gate_tap5 gate_tap6 VSS rppd w=2u l=1.3u b=0
xrgate6 gate_tap6 gate_tap7 VSS rppd w=2u l=1.3u b=0
xrgate7 gate_tap7 gate_tap8 VSS rppd w=2u l=1.3u b=0
xrgate8 gate_tap8 gate_tap9 VSS rppd w=2u l=1.3u b=0
xrgate9 gate_tap9 gate_tap10 VSS rppd w=2u l=1.3u b=0
xrgate10 gate_tap10 gate_tap11 VSS rppd w=2u l=1.3u b=0
xrgate11 gate_tap11 gate_tap12 VSS rppd w=2u l=1.3u b=0
xrgate12 gate_tap12 gate_tap13 VSS rppd w=2u l=1.3u b=0
xrgate13 gate_tap13 gate_tap14 VSS rppd w=2u l=1.3u b=0
xrgate14 gate_tap14 gate_tap15 VSS rppd w=2u l=1.3u b=0
xrgate15 gate_tap15 gate_tap16 VSS rppd w=2u l=1.3u b=0
xrgate16 gate_tap16 gate_tap17 VSS rppd w=2u l=1.3u b=0
xrgate17 gate_tap17 gate_tap18 VSS rppd w=2u l=1.3u b=0
xrgate18 gate_tap18 gate_tap19 VSS rppd w=2u l=1.3u b=0
xrgate19 gate_tap19 gate_tap20 VSS rppd w=2u l=1.3u b=0
xrgate20 gate_tap20 gate_tap21 VSS rppd w=2u l=1.3u b=0
xrgate21 gate_tap21 gate_tap22 VSS rppd w=2u l=1.3u b=0
xrgate22 gate_tap22 gate_tap23 VSS rppd w=2u l=1.3u b=0
xrgate23 gate_tap23 gate_tap24 VSS rppd w=2u l=1.3u b=0
xrgate24 gate_tap24 gate_tap25 VSS rppd w=2u l=1.3u b=0
xrgate25 gate_tap25 gate_tap26 VSS rppd w=2u l=1.3u b=0
xrgate26 gate_tap26 gate_tap27 VSS rppd w=2u l=1.3u b=0
xrgate27 gate_tap27 gate_tap28 VSS rppd w=2u l=1.3u b=0
xrgate28 gate_tap28 gate_tap29 VSS rppd w=2u l=1.3u b=0
xrgate29 gate_tap29 gate_tap30 VSS rppd w=2u l=1.3u b=0
xrgate30 gate_tap30 gate_tap31 VSS rppd w=2u l=1.3u b=0
xrgatehigh gate_tap31 VDD VSS rppd w=2u l=26.43u b=0  ; 17 units

* GATE SELECT
* PMOS switches alone, bulk on the output side, wider than the replica's against the 3 pF
* gate network. cwgate* is a group node's n-wells and wire.
xpgatef0 gate_group0 fine0_gate gate_tap0 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; 32u: about 200 ohm beside the string's 4 kohm
xpgatef1 gate_group0 fine1_gate gate_tap1 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef2 gate_group0 fine2_gate gate_tap2 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef3 gate_group0 fine3_gate gate_tap3 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef4 gate_group0 fine4_gate gate_tap4 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef5 gate_group0 fine5_gate gate_tap5 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef6 gate_group0 fine6_gate gate_tap6 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef7 gate_group0 fine7_gate gate_tap7 gate_group0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate0 gate_group0 VSS 6f
xpgatef8 gate_group1 fine0_gate gate_tap8 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef9 gate_group1 fine1_gate gate_tap9 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef10 gate_group1 fine2_gate gate_tap10 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef11 gate_group1 fine3_gate gate_tap11 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef12 gate_group1 fine4_gate gate_tap12 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef13 gate_group1 fine5_gate gate_tap13 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef14 gate_group1 fine6_gate gate_tap14 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef15 gate_group1 fine7_gate gate_tap15 gate_group1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1 gate_group1 VSS 6f
xpgatef16 gate_group2 fine0_gate gate_tap16 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef17 gate_group2 fine1_gate gate_tap17 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef18 gate_group2 fine2_gate gate_tap18 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef19 gate_group2 fine3_gate gate_tap19 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef20 gate_group2 fine4_gate gate_tap20 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef21 gate_group2 fine5_gate gate_tap21 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef22 gate_group2 fine6_gate gate_tap22 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef23 gate_group2 fine7_gate gate_tap23 gate_group2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate2 gate_group2 VSS 6f
xpgatef24 gate_group3 fine0_gate gate_tap24 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef25 gate_group3 fine1_gate gate_tap25 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef26 gate_group3 fine2_gate gate_tap26 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef27 gate_group3 fine3_gate gate_tap27 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef28 gate_group3 fine4_gate gate_tap28 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef29 gate_group3 fine5_gate gate_tap29 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef30 gate_group3 fine6_gate gate_tap30 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgatef31 gate_group3 fine7_gate gate_tap31 gate_group3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate3 gate_group3 VSS 6f
xpgatec0 VBG coarse0_gate gate_group0 VBG sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  ; 64u: about 100 ohm
xpgatec1 VBG coarse1_gate gate_group1 VBG sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgatec2 VBG coarse2_gate gate_group2 VBG sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgatec3 VBG coarse3_gate gate_group3 VBG sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
cwgate VBG VSS 6f

.ends bias_dac
