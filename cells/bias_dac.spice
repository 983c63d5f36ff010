.subckt bias_dac IREF CODE4 CODE3 CODE2 CODE1 CODE0 VBR VBG RD IBT VDD VSS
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

* CODE DRIVERS
* The replica tree gets its own strong drivers for both polarities. With kit inv_1 cells
* the level-1 complement lines (16 PMOS of 16u) rose in about 3 ns and dipped below VSS, and
* the charge they pushed into the string left VBR a full LSB off 10 ns after a major-carry
* step. The true bits pass one more inverter, so the two polarities switch one gate delay
* apart.
xirep0 code0_bar_rep CODE0 VDD VSS sg13g2_inv_8  ; 16 PMOS of 16u a line
xinrep0 code0_in_rep CODE0 VDD VSS sg13g2_inv_1
xitrep0 code0_rep code0_in_rep VDD VSS sg13g2_inv_8
xirep1 code1_bar_rep CODE1 VDD VSS sg13g2_inv_4  ; 8 PMOS of 16u a line
xinrep1 code1_in_rep CODE1 VDD VSS sg13g2_inv_1
xitrep1 code1_rep code1_in_rep VDD VSS sg13g2_inv_4
xirep2 code2_bar_rep CODE2 VDD VSS sg13g2_inv_2  ; 4 PMOS of 16u a line
xinrep2 code2_in_rep CODE2 VDD VSS sg13g2_inv_1
xitrep2 code2_rep code2_in_rep VDD VSS sg13g2_inv_2
xirep3 code3_bar_rep CODE3 VDD VSS sg13g2_inv_2  ; 2 PMOS of 24u a line
xinrep3 code3_in_rep CODE3 VDD VSS sg13g2_inv_1
xitrep3 code3_rep code3_in_rep VDD VSS sg13g2_inv_2
xirep4 code4_bar_rep CODE4 VDD VSS sg13g2_inv_1
xinrep4 code4_in_rep CODE4 VDD VSS sg13g2_inv_1
xitrep4 code4_rep code4_in_rep VDD VSS sg13g2_inv_1

* GATE TREE CODE
* The gate tree gets its own true and complement bits so its wide gates do not slow the
* replica code edges.
xigate0 code0_bar_gate CODE0 VDD VSS sg13g2_inv_1
xigatet0 code0_gate code0_bar_gate VDD VSS sg13g2_inv_1
xigate1 code1_bar_gate CODE1 VDD VSS sg13g2_inv_1
xigatet1 code1_gate code1_bar_gate VDD VSS sg13g2_inv_1
xigate2 code2_bar_gate CODE2 VDD VSS sg13g2_inv_1
xigatet2 code2_gate code2_bar_gate VDD VSS sg13g2_inv_1
xigate3 code3_bar_gate CODE3 VDD VSS sg13g2_inv_1
xigatet3 code3_gate code3_bar_gate VDD VSS sg13g2_inv_1
xigate4 code4_bar_gate CODE4 VDD VSS sg13g2_inv_1
xigatet4 code4_gate code4_bar_gate VDD VSS sg13g2_inv_1

* REPLICA STRING
* 80 equal units of about 100 ohm (8 kohm, 180 uW at 1.2 V): 32 below tap 0, 31 between
* the taps and 17 above tap 31, so code n sits at (32+n)/80 of VDD. At 16 kohm the charge
* that the tree's inner nodes carry from one code to the next took about 5 ns to leave the
* string, which kept VBR 0.15 LSB off 10 ns after a 1 LSB step.
xrrep0 VSS rep_low1 VSS rppd w=4u l=1.3u b=0
xrrep1 rep_low1 rep_low2 VSS rppd w=4u l=1.3u b=0
xrrep2 rep_low2 rep_low3 VSS rppd w=4u l=1.3u b=0
xrrep3 rep_low3 rep_low4 VSS rppd w=4u l=1.3u b=0
xrrep4 rep_low4 rep_low5 VSS rppd w=4u l=1.3u b=0
xrrep5 rep_low5 rep_low6 VSS rppd w=4u l=1.3u b=0
xrrep6 rep_low6 rep_low7 VSS rppd w=4u l=1.3u b=0
xrrep7 rep_low7 rep_low8 VSS rppd w=4u l=1.3u b=0
xrrep8 rep_low8 rep_low9 VSS rppd w=4u l=1.3u b=0
xrrep9 rep_low9 rep_low10 VSS rppd w=4u l=1.3u b=0
xrrep10 rep_low10 rep_low11 VSS rppd w=4u l=1.3u b=0
xrrep11 rep_low11 rep_low12 VSS rppd w=4u l=1.3u b=0
xrrep12 rep_low12 rep_low13 VSS rppd w=4u l=1.3u b=0
xrrep13 rep_low13 rep_low14 VSS rppd w=4u l=1.3u b=0
xrrep14 rep_low14 rep_low15 VSS rppd w=4u l=1.3u b=0
xrrep15 rep_low15 rep_low16 VSS rppd w=4u l=1.3u b=0
xrrep16 rep_low16 rep_low17 VSS rppd w=4u l=1.3u b=0
xrrep17 rep_low17 rep_low18 VSS rppd w=4u l=1.3u b=0
xrrep18 rep_low18 rep_low19 VSS rppd w=4u l=1.3u b=0
xrrep19 rep_low19 rep_low20 VSS rppd w=4u l=1.3u b=0
xrrep20 rep_low20 rep_low21 VSS rppd w=4u l=1.3u b=0
xrrep21 rep_low21 rep_low22 VSS rppd w=4u l=1.3u b=0
xrrep22 rep_low22 rep_low23 VSS rppd w=4u l=1.3u b=0
xrrep23 rep_low23 rep_low24 VSS rppd w=4u l=1.3u b=0
xrrep24 rep_low24 rep_low25 VSS rppd w=4u l=1.3u b=0
xrrep25 rep_low25 rep_low26 VSS rppd w=4u l=1.3u b=0
xrrep26 rep_low26 rep_low27 VSS rppd w=4u l=1.3u b=0
xrrep27 rep_low27 rep_low28 VSS rppd w=4u l=1.3u b=0
xrrep28 rep_low28 rep_low29 VSS rppd w=4u l=1.3u b=0
xrrep29 rep_low29 rep_low30 VSS rppd w=4u l=1.3u b=0
xrrep30 rep_low30 rep_low31 VSS rppd w=4u l=1.3u b=0
xrrep31 rep_low31 rep_tap0 VSS rppd w=4u l=1.3u b=0
xrrep32 rep_tap0 rep_tap1 VSS rppd w=4u l=1.3u b=0
xrrep33 rep_tap1 rep_tap2 VSS rppd w=4u l=1.3u b=0
xrrep34 rep_tap2 rep_tap3 VSS rppd w=4u l=1.3u b=0
xrrep35 rep_tap3 rep_tap4 VSS rppd w=4u l=1.3u b=0
xrrep36 rep_tap4 rep_tap5 VSS rppd w=4u l=1.3u b=0
xrrep37 rep_tap5 rep_tap6 VSS rppd w=4u l=1.3u b=0
xrrep38 rep_tap6 rep_tap7 VSS rppd w=4u l=1.3u b=0
xrrep39 rep_tap7 rep_tap8 VSS rppd w=4u l=1.3u b=0
xrrep40 rep_tap8 rep_tap9 VSS rppd w=4u l=1.3u b=0
xrrep41 rep_tap9 rep_tap10 VSS rppd w=4u l=1.3u b=0
xrrep42 rep_tap10 rep_tap11 VSS rppd w=4u l=1.3u b=0
xrrep43 rep_tap11 rep_tap12 VSS rppd w=4u l=1.3u b=0
xrrep44 rep_tap12 rep_tap13 VSS rppd w=4u l=1.3u b=0
xrrep45 rep_tap13 rep_tap14 VSS rppd w=4u l=1.3u b=0
xrrep46 rep_tap14 rep_tap15 VSS rppd w=4u l=1.3u b=0
xrrep47 rep_tap15 rep_tap16 VSS rppd w=4u l=1.3u b=0
xrrep48 rep_tap16 rep_tap17 VSS rppd w=4u l=1.3u b=0
xrrep49 rep_tap17 rep_tap18 VSS rppd w=4u l=1.3u b=0
xrrep50 rep_tap18 rep_tap19 VSS rppd w=4u l=1.3u b=0
xrrep51 rep_tap19 rep_tap20 VSS rppd w=4u l=1.3u b=0
xrrep52 rep_tap20 rep_tap21 VSS rppd w=4u l=1.3u b=0
xrrep53 rep_tap21 rep_tap22 VSS rppd w=4u l=1.3u b=0
xrrep54 rep_tap22 rep_tap23 VSS rppd w=4u l=1.3u b=0
xrrep55 rep_tap23 rep_tap24 VSS rppd w=4u l=1.3u b=0
xrrep56 rep_tap24 rep_tap25 VSS rppd w=4u l=1.3u b=0
xrrep57 rep_tap25 rep_tap26 VSS rppd w=4u l=1.3u b=0
xrrep58 rep_tap26 rep_tap27 VSS rppd w=4u l=1.3u b=0
xrrep59 rep_tap27 rep_tap28 VSS rppd w=4u l=1.3u b=0
xrrep60 rep_tap28 rep_tap29 VSS rppd w=4u l=1.3u b=0
xrrep61 rep_tap29 rep_tap30 VSS rppd w=4u l=1.3u b=0
xrrep62 rep_tap30 rep_tap31 VSS rppd w=4u l=1.3u b=0
xrrep63 rep_tap31 rep_high1 VSS rppd w=4u l=1.3u b=0
xrrep64 rep_high1 rep_high2 VSS rppd w=4u l=1.3u b=0
xrrep65 rep_high2 rep_high3 VSS rppd w=4u l=1.3u b=0
xrrep66 rep_high3 rep_high4 VSS rppd w=4u l=1.3u b=0
xrrep67 rep_high4 rep_high5 VSS rppd w=4u l=1.3u b=0
xrrep68 rep_high5 rep_high6 VSS rppd w=4u l=1.3u b=0
xrrep69 rep_high6 rep_high7 VSS rppd w=4u l=1.3u b=0
xrrep70 rep_high7 rep_high8 VSS rppd w=4u l=1.3u b=0
xrrep71 rep_high8 rep_high9 VSS rppd w=4u l=1.3u b=0
xrrep72 rep_high9 rep_high10 VSS rppd w=4u l=1.3u b=0
xrrep73 rep_high10 rep_high11 VSS rppd w=4u l=1.3u b=0
xrrep74 rep_high11 rep_high12 VSS rppd w=4u l=1.3u b=0
xrrep75 rep_high12 rep_high13 VSS rppd w=4u l=1.3u b=0
xrrep76 rep_high13 rep_high14 VSS rppd w=4u l=1.3u b=0
xrrep77 rep_high14 rep_high15 VSS rppd w=4u l=1.3u b=0
xrrep78 rep_high15 rep_high16 VSS rppd w=4u l=1.3u b=0
xrrep79 rep_high16 VDD VSS rppd w=4u l=1.3u b=0

* REPLICA TREE
* PMOS switches alone, each with its bulk on its upper node so that no body effect adds to
* its threshold. The taps lie at 0.4 to 0.79 VDD, so every switch has at least 0.4 VDD of
* gate drive. NMOS switches beside them (1u) carried almost nothing near 0.5*VDD at
* slow_cold and were dropped. cwrep* is that node's n-well and wire.
* PMOS 16u in the lower levels for low path resistance. Near 0.5*VDD at slow_cold the PMOS
* carry the settling alone, and 24u at level 4 and 12u at the root brought a 16 LSB step
* down to code 8 from 8.1 to 6.0 ns.
* level 1, bit 0
xprep1_0 rep1_0 code0_rep rep_tap0 rep1_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_1 rep1_0 code0_bar_rep rep_tap1 rep1_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_0 rep1_0 VSS 4f
xprep1_2 rep1_1 code0_rep rep_tap2 rep1_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_3 rep1_1 code0_bar_rep rep_tap3 rep1_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_1 rep1_1 VSS 4f
xprep1_4 rep1_2 code0_rep rep_tap4 rep1_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_5 rep1_2 code0_bar_rep rep_tap5 rep1_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_2 rep1_2 VSS 4f
xprep1_6 rep1_3 code0_rep rep_tap6 rep1_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_7 rep1_3 code0_bar_rep rep_tap7 rep1_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_3 rep1_3 VSS 4f
xprep1_8 rep1_4 code0_rep rep_tap8 rep1_4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_9 rep1_4 code0_bar_rep rep_tap9 rep1_4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_4 rep1_4 VSS 4f
xprep1_10 rep1_5 code0_rep rep_tap10 rep1_5 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_11 rep1_5 code0_bar_rep rep_tap11 rep1_5 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_5 rep1_5 VSS 4f
xprep1_12 rep1_6 code0_rep rep_tap12 rep1_6 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_13 rep1_6 code0_bar_rep rep_tap13 rep1_6 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_6 rep1_6 VSS 4f
xprep1_14 rep1_7 code0_rep rep_tap14 rep1_7 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_15 rep1_7 code0_bar_rep rep_tap15 rep1_7 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_7 rep1_7 VSS 4f
xprep1_16 rep1_8 code0_rep rep_tap16 rep1_8 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_17 rep1_8 code0_bar_rep rep_tap17 rep1_8 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_8 rep1_8 VSS 4f
xprep1_18 rep1_9 code0_rep rep_tap18 rep1_9 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_19 rep1_9 code0_bar_rep rep_tap19 rep1_9 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_9 rep1_9 VSS 4f
xprep1_20 rep1_10 code0_rep rep_tap20 rep1_10 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_21 rep1_10 code0_bar_rep rep_tap21 rep1_10 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_10 rep1_10 VSS 4f
xprep1_22 rep1_11 code0_rep rep_tap22 rep1_11 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_23 rep1_11 code0_bar_rep rep_tap23 rep1_11 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_11 rep1_11 VSS 4f
xprep1_24 rep1_12 code0_rep rep_tap24 rep1_12 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_25 rep1_12 code0_bar_rep rep_tap25 rep1_12 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_12 rep1_12 VSS 4f
xprep1_26 rep1_13 code0_rep rep_tap26 rep1_13 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_27 rep1_13 code0_bar_rep rep_tap27 rep1_13 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_13 rep1_13 VSS 4f
xprep1_28 rep1_14 code0_rep rep_tap28 rep1_14 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_29 rep1_14 code0_bar_rep rep_tap29 rep1_14 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_14 rep1_14 VSS 4f
xprep1_30 rep1_15 code0_rep rep_tap30 rep1_15 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep1_31 rep1_15 code0_bar_rep rep_tap31 rep1_15 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep1_15 rep1_15 VSS 4f
* level 2, bit 1
xprep2_0 rep2_0 code1_rep rep1_0 rep2_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_1 rep2_0 code1_bar_rep rep1_1 rep2_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_0 rep2_0 VSS 4f
xprep2_2 rep2_1 code1_rep rep1_2 rep2_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_3 rep2_1 code1_bar_rep rep1_3 rep2_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_1 rep2_1 VSS 4f
xprep2_4 rep2_2 code1_rep rep1_4 rep2_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_5 rep2_2 code1_bar_rep rep1_5 rep2_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_2 rep2_2 VSS 4f
xprep2_6 rep2_3 code1_rep rep1_6 rep2_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_7 rep2_3 code1_bar_rep rep1_7 rep2_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_3 rep2_3 VSS 4f
xprep2_8 rep2_4 code1_rep rep1_8 rep2_4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_9 rep2_4 code1_bar_rep rep1_9 rep2_4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_4 rep2_4 VSS 4f
xprep2_10 rep2_5 code1_rep rep1_10 rep2_5 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_11 rep2_5 code1_bar_rep rep1_11 rep2_5 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_5 rep2_5 VSS 4f
xprep2_12 rep2_6 code1_rep rep1_12 rep2_6 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_13 rep2_6 code1_bar_rep rep1_13 rep2_6 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_6 rep2_6 VSS 4f
xprep2_14 rep2_7 code1_rep rep1_14 rep2_7 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep2_15 rep2_7 code1_bar_rep rep1_15 rep2_7 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep2_7 rep2_7 VSS 4f
* level 3, bit 2
xprep3_0 rep3_0 code2_rep rep2_0 rep3_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep3_1 rep3_0 code2_bar_rep rep2_1 rep3_0 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep3_0 rep3_0 VSS 4f
xprep3_2 rep3_1 code2_rep rep2_2 rep3_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep3_3 rep3_1 code2_bar_rep rep2_3 rep3_1 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep3_1 rep3_1 VSS 4f
xprep3_4 rep3_2 code2_rep rep2_4 rep3_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep3_5 rep3_2 code2_bar_rep rep2_5 rep3_2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep3_2 rep3_2 VSS 4f
xprep3_6 rep3_3 code2_rep rep2_6 rep3_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xprep3_7 rep3_3 code2_bar_rep rep2_7 rep3_3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
cwrep3_3 rep3_3 VSS 4f
* level 4, bit 3
xprep4_0 rep4_0 code3_rep rep3_0 rep4_0 sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xprep4_1 rep4_0 code3_bar_rep rep3_1 rep4_0 sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
cwrep4_0 rep4_0 VSS 4f
xprep4_2 rep4_1 code3_rep rep3_2 rep4_1 sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xprep4_3 rep4_1 code3_bar_rep rep3_3 rep4_1 sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
cwrep4_1 rep4_1 VSS 4f
* level 5, bit 4
xprep5_0 VBR code4_rep rep4_0 VBR sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xprep5_1 VBR code4_bar_rep rep4_1 VBR sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
cwrep5_0 VBR VSS 4f

* GATE STRING
* 80 equal units of about 200 ohm (16 kohm, 90 uW at 1.2 V): 32 below tap 0, 31 between
* the taps and 17 above tap 31, so code n sits at (32+n)/80 of VDD.
xrgate0 VSS gate_low1 VSS rppd w=2u l=1.3u b=0
xrgate1 gate_low1 gate_low2 VSS rppd w=2u l=1.3u b=0
xrgate2 gate_low2 gate_low3 VSS rppd w=2u l=1.3u b=0
xrgate3 gate_low3 gate_low4 VSS rppd w=2u l=1.3u b=0
xrgate4 gate_low4 gate_low5 VSS rppd w=2u l=1.3u b=0
xrgate5 gate_low5 gate_low6 VSS rppd w=2u l=1.3u b=0
xrgate6 gate_low6 gate_low7 VSS rppd w=2u l=1.3u b=0
xrgate7 gate_low7 gate_low8 VSS rppd w=2u l=1.3u b=0
xrgate8 gate_low8 gate_low9 VSS rppd w=2u l=1.3u b=0
xrgate9 gate_low9 gate_low10 VSS rppd w=2u l=1.3u b=0
xrgate10 gate_low10 gate_low11 VSS rppd w=2u l=1.3u b=0
xrgate11 gate_low11 gate_low12 VSS rppd w=2u l=1.3u b=0
xrgate12 gate_low12 gate_low13 VSS rppd w=2u l=1.3u b=0
xrgate13 gate_low13 gate_low14 VSS rppd w=2u l=1.3u b=0
xrgate14 gate_low14 gate_low15 VSS rppd w=2u l=1.3u b=0
xrgate15 gate_low15 gate_low16 VSS rppd w=2u l=1.3u b=0
xrgate16 gate_low16 gate_low17 VSS rppd w=2u l=1.3u b=0
xrgate17 gate_low17 gate_low18 VSS rppd w=2u l=1.3u b=0
xrgate18 gate_low18 gate_low19 VSS rppd w=2u l=1.3u b=0
xrgate19 gate_low19 gate_low20 VSS rppd w=2u l=1.3u b=0
xrgate20 gate_low20 gate_low21 VSS rppd w=2u l=1.3u b=0
xrgate21 gate_low21 gate_low22 VSS rppd w=2u l=1.3u b=0
xrgate22 gate_low22 gate_low23 VSS rppd w=2u l=1.3u b=0
xrgate23 gate_low23 gate_low24 VSS rppd w=2u l=1.3u b=0
xrgate24 gate_low24 gate_low25 VSS rppd w=2u l=1.3u b=0
xrgate25 gate_low25 gate_low26 VSS rppd w=2u l=1.3u b=0
xrgate26 gate_low26 gate_low27 VSS rppd w=2u l=1.3u b=0
xrgate27 gate_low27 gate_low28 VSS rppd w=2u l=1.3u b=0
xrgate28 gate_low28 gate_low29 VSS rppd w=2u l=1.3u b=0
xrgate29 gate_low29 gate_low30 VSS rppd w=2u l=1.3u b=0
xrgate30 gate_low30 gate_low31 VSS rppd w=2u l=1.3u b=0
xrgate31 gate_low31 gate_tap0 VSS rppd w=2u l=1.3u b=0
xrgate32 gate_tap0 gate_tap1 VSS rppd w=2u l=1.3u b=0
xrgate33 gate_tap1 gate_tap2 VSS rppd w=2u l=1.3u b=0
xrgate34 gate_tap2 gate_tap3 VSS rppd w=2u l=1.3u b=0
xrgate35 gate_tap3 gate_tap4 VSS rppd w=2u l=1.3u b=0
xrgate36 gate_tap4 gate_tap5 VSS rppd w=2u l=1.3u b=0
xrgate37 gate_tap5 gate_tap6 VSS rppd w=2u l=1.3u b=0
xrgate38 gate_tap6 gate_tap7 VSS rppd w=2u l=1.3u b=0
xrgate39 gate_tap7 gate_tap8 VSS rppd w=2u l=1.3u b=0
xrgate40 gate_tap8 gate_tap9 VSS rppd w=2u l=1.3u b=0
xrgate41 gate_tap9 gate_tap10 VSS rppd w=2u l=1.3u b=0
xrgate42 gate_tap10 gate_tap11 VSS rppd w=2u l=1.3u b=0
xrgate43 gate_tap11 gate_tap12 VSS rppd w=2u l=1.3u b=0
xrgate44 gate_tap12 gate_tap13 VSS rppd w=2u l=1.3u b=0
xrgate45 gate_tap13 gate_tap14 VSS rppd w=2u l=1.3u b=0
xrgate46 gate_tap14 gate_tap15 VSS rppd w=2u l=1.3u b=0
xrgate47 gate_tap15 gate_tap16 VSS rppd w=2u l=1.3u b=0
xrgate48 gate_tap16 gate_tap17 VSS rppd w=2u l=1.3u b=0
xrgate49 gate_tap17 gate_tap18 VSS rppd w=2u l=1.3u b=0
xrgate50 gate_tap18 gate_tap19 VSS rppd w=2u l=1.3u b=0
xrgate51 gate_tap19 gate_tap20 VSS rppd w=2u l=1.3u b=0
xrgate52 gate_tap20 gate_tap21 VSS rppd w=2u l=1.3u b=0
xrgate53 gate_tap21 gate_tap22 VSS rppd w=2u l=1.3u b=0
xrgate54 gate_tap22 gate_tap23 VSS rppd w=2u l=1.3u b=0
xrgate55 gate_tap23 gate_tap24 VSS rppd w=2u l=1.3u b=0
xrgate56 gate_tap24 gate_tap25 VSS rppd w=2u l=1.3u b=0
xrgate57 gate_tap25 gate_tap26 VSS rppd w=2u l=1.3u b=0
xrgate58 gate_tap26 gate_tap27 VSS rppd w=2u l=1.3u b=0
xrgate59 gate_tap27 gate_tap28 VSS rppd w=2u l=1.3u b=0
xrgate60 gate_tap28 gate_tap29 VSS rppd w=2u l=1.3u b=0
xrgate61 gate_tap29 gate_tap30 VSS rppd w=2u l=1.3u b=0
xrgate62 gate_tap30 gate_tap31 VSS rppd w=2u l=1.3u b=0
xrgate63 gate_tap31 gate_high1 VSS rppd w=2u l=1.3u b=0
xrgate64 gate_high1 gate_high2 VSS rppd w=2u l=1.3u b=0
xrgate65 gate_high2 gate_high3 VSS rppd w=2u l=1.3u b=0
xrgate66 gate_high3 gate_high4 VSS rppd w=2u l=1.3u b=0
xrgate67 gate_high4 gate_high5 VSS rppd w=2u l=1.3u b=0
xrgate68 gate_high5 gate_high6 VSS rppd w=2u l=1.3u b=0
xrgate69 gate_high6 gate_high7 VSS rppd w=2u l=1.3u b=0
xrgate70 gate_high7 gate_high8 VSS rppd w=2u l=1.3u b=0
xrgate71 gate_high8 gate_high9 VSS rppd w=2u l=1.3u b=0
xrgate72 gate_high9 gate_high10 VSS rppd w=2u l=1.3u b=0
xrgate73 gate_high10 gate_high11 VSS rppd w=2u l=1.3u b=0
xrgate74 gate_high11 gate_high12 VSS rppd w=2u l=1.3u b=0
xrgate75 gate_high12 gate_high13 VSS rppd w=2u l=1.3u b=0
xrgate76 gate_high13 gate_high14 VSS rppd w=2u l=1.3u b=0
xrgate77 gate_high14 gate_high15 VSS rppd w=2u l=1.3u b=0
xrgate78 gate_high15 gate_high16 VSS rppd w=2u l=1.3u b=0
xrgate79 gate_high16 VDD VSS rppd w=2u l=1.3u b=0

* GATE TREE
* PMOS switches alone, bulk on the upper node, as in the replica tree. cwgate* is that
* node's n-well and wire.
* PMOS widths grow towards the root (32u to 128u) against the 3 pF gate network.
* level 1, bit 0
xpgate1_0 gate1_0 code0_gate gate_tap0 gate1_0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_1 gate1_0 code0_bar_gate gate_tap1 gate1_0 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_0 gate1_0 VSS 6f
xpgate1_2 gate1_1 code0_gate gate_tap2 gate1_1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_3 gate1_1 code0_bar_gate gate_tap3 gate1_1 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_1 gate1_1 VSS 6f
xpgate1_4 gate1_2 code0_gate gate_tap4 gate1_2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_5 gate1_2 code0_bar_gate gate_tap5 gate1_2 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_2 gate1_2 VSS 6f
xpgate1_6 gate1_3 code0_gate gate_tap6 gate1_3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_7 gate1_3 code0_bar_gate gate_tap7 gate1_3 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_3 gate1_3 VSS 6f
xpgate1_8 gate1_4 code0_gate gate_tap8 gate1_4 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_9 gate1_4 code0_bar_gate gate_tap9 gate1_4 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_4 gate1_4 VSS 6f
xpgate1_10 gate1_5 code0_gate gate_tap10 gate1_5 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_11 gate1_5 code0_bar_gate gate_tap11 gate1_5 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_5 gate1_5 VSS 6f
xpgate1_12 gate1_6 code0_gate gate_tap12 gate1_6 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_13 gate1_6 code0_bar_gate gate_tap13 gate1_6 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_6 gate1_6 VSS 6f
xpgate1_14 gate1_7 code0_gate gate_tap14 gate1_7 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_15 gate1_7 code0_bar_gate gate_tap15 gate1_7 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_7 gate1_7 VSS 6f
xpgate1_16 gate1_8 code0_gate gate_tap16 gate1_8 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_17 gate1_8 code0_bar_gate gate_tap17 gate1_8 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_8 gate1_8 VSS 6f
xpgate1_18 gate1_9 code0_gate gate_tap18 gate1_9 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_19 gate1_9 code0_bar_gate gate_tap19 gate1_9 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_9 gate1_9 VSS 6f
xpgate1_20 gate1_10 code0_gate gate_tap20 gate1_10 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_21 gate1_10 code0_bar_gate gate_tap21 gate1_10 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_10 gate1_10 VSS 6f
xpgate1_22 gate1_11 code0_gate gate_tap22 gate1_11 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_23 gate1_11 code0_bar_gate gate_tap23 gate1_11 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_11 gate1_11 VSS 6f
xpgate1_24 gate1_12 code0_gate gate_tap24 gate1_12 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_25 gate1_12 code0_bar_gate gate_tap25 gate1_12 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_12 gate1_12 VSS 6f
xpgate1_26 gate1_13 code0_gate gate_tap26 gate1_13 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_27 gate1_13 code0_bar_gate gate_tap27 gate1_13 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_13 gate1_13 VSS 6f
xpgate1_28 gate1_14 code0_gate gate_tap28 gate1_14 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_29 gate1_14 code0_bar_gate gate_tap29 gate1_14 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_14 gate1_14 VSS 6f
xpgate1_30 gate1_15 code0_gate gate_tap30 gate1_15 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xpgate1_31 gate1_15 code0_bar_gate gate_tap31 gate1_15 sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
cwgate1_15 gate1_15 VSS 6f
* level 2, bit 1
xpgate2_0 gate2_0 code1_gate gate1_0 gate2_0 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_1 gate2_0 code1_bar_gate gate1_1 gate2_0 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_0 gate2_0 VSS 6f
xpgate2_2 gate2_1 code1_gate gate1_2 gate2_1 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_3 gate2_1 code1_bar_gate gate1_3 gate2_1 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_1 gate2_1 VSS 6f
xpgate2_4 gate2_2 code1_gate gate1_4 gate2_2 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_5 gate2_2 code1_bar_gate gate1_5 gate2_2 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_2 gate2_2 VSS 6f
xpgate2_6 gate2_3 code1_gate gate1_6 gate2_3 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_7 gate2_3 code1_bar_gate gate1_7 gate2_3 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_3 gate2_3 VSS 6f
xpgate2_8 gate2_4 code1_gate gate1_8 gate2_4 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_9 gate2_4 code1_bar_gate gate1_9 gate2_4 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_4 gate2_4 VSS 6f
xpgate2_10 gate2_5 code1_gate gate1_10 gate2_5 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_11 gate2_5 code1_bar_gate gate1_11 gate2_5 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_5 gate2_5 VSS 6f
xpgate2_12 gate2_6 code1_gate gate1_12 gate2_6 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_13 gate2_6 code1_bar_gate gate1_13 gate2_6 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_6 gate2_6 VSS 6f
xpgate2_14 gate2_7 code1_gate gate1_14 gate2_7 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xpgate2_15 gate2_7 code1_bar_gate gate1_15 gate2_7 sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
cwgate2_7 gate2_7 VSS 6f
* level 3, bit 2
xpgate3_0 gate3_0 code2_gate gate2_0 gate3_0 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgate3_1 gate3_0 code2_bar_gate gate2_1 gate3_0 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
cwgate3_0 gate3_0 VSS 6f
xpgate3_2 gate3_1 code2_gate gate2_2 gate3_1 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgate3_3 gate3_1 code2_bar_gate gate2_3 gate3_1 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
cwgate3_1 gate3_1 VSS 6f
xpgate3_4 gate3_2 code2_gate gate2_4 gate3_2 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgate3_5 gate3_2 code2_bar_gate gate2_5 gate3_2 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
cwgate3_2 gate3_2 VSS 6f
xpgate3_6 gate3_3 code2_gate gate2_6 gate3_3 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xpgate3_7 gate3_3 code2_bar_gate gate2_7 gate3_3 sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
cwgate3_3 gate3_3 VSS 6f
* level 4, bit 3
xpgate4_0 gate4_0 code3_gate gate3_0 gate4_0 sg13_lv_pmos w=96u l=0.13u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u
xpgate4_1 gate4_0 code3_bar_gate gate3_1 gate4_0 sg13_lv_pmos w=96u l=0.13u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u
cwgate4_0 gate4_0 VSS 6f
xpgate4_2 gate4_1 code3_gate gate3_2 gate4_1 sg13_lv_pmos w=96u l=0.13u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u
xpgate4_3 gate4_1 code3_bar_gate gate3_3 gate4_1 sg13_lv_pmos w=96u l=0.13u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u
cwgate4_1 gate4_1 VSS 6f
* level 5, bit 4
xpgate5_0 VBG code4_gate gate4_0 VBG sg13_lv_pmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.16u ps=148.76u
xpgate5_1 VBG code4_bar_gate gate4_1 VBG sg13_lv_pmos w=128u l=0.13u ng=32 ad=24.32p as=25.52p pd=140.16u ps=148.76u
cwgate5_0 VBG VSS 6f

.ends bias_dac
