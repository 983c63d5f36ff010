* odimix top: the leaves, the logic interface and the top's wire loads
.include rf_match.spice
.include core.spice
.include core_caps.spice
.include lo_buffer.spice
.include bias_dac.spice
.include comparator.spice
.include tia.spice
.include vref.spice

* LOGIC BRIDGES
* Real edges: the XSPICE default of 1 ns would spend 5 % of a clock period per crossing.
* Each select line has a model of its own, so a bench can force the code by its levels.
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model done_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge0 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge3 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge4 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge5 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge6 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fine_bridge7 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model coarse_bridge0 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model coarse_bridge1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model coarse_bridge2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model coarse_bridge3 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model calibration_logic d_cosim simulation="$ROOT/build/sar_cal_cosim.so"

.subckt odimix RFIN LOP LON IFP IFN CLK RST_N START DONE IREF VDD VSS

* SIGNAL PATH
XMATCH RFIN RF VSS rf_match
XLO LOP LON DIP DIN VDD VSS lo_buffer
XCORE RF MDP MDN GP GN DIP DIN DRVP DRVN VBR RD VICM VDD VSS core
XCAPS DRVP DRVN GP GN VBG MDP MDN VSS core_caps
XTIA MDP MDN IFP IFN VICM VOCM IBT VDD VSS tia

* BIAS AND CALIBRATION
XREF VICM VRD VOCM VDD VSS vref
XDAC IREF FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE3 COARSE2 COARSE1 COARSE0 VBR VBG RD IBT VDD VSS bias_dac
XCMP RD VRD CLKB CMP VDD VSS comparator

* LOGIC INTERFACE
XCLKBUF CLKB CLK VDD VSS sg13g2_buf_1
ACLK [CLKB RST_N START CMP] [clk_d rst_n_d start_d cmp_d] logic_in
ASAR [clk_d rst_n_d start_d cmp_d] [done_d coarse3_d coarse2_d coarse1_d coarse0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] calibration_logic
ADONE [done_d] [DONE_A] done_bridge
ACOARSE3 [coarse3_d] [COARSE3] coarse_bridge3
ACOARSE2 [coarse2_d] [COARSE2] coarse_bridge2
ACOARSE1 [coarse1_d] [COARSE1] coarse_bridge1
ACOARSE0 [coarse0_d] [COARSE0] coarse_bridge0
AFINE7 [fine7_d] [FINE7] fine_bridge7
AFINE6 [fine6_d] [FINE6] fine_bridge6
AFINE5 [fine5_d] [FINE5] fine_bridge5
AFINE4 [fine4_d] [FINE4] fine_bridge4
AFINE3 [fine3_d] [FINE3] fine_bridge3
AFINE2 [fine2_d] [FINE2] fine_bridge2
AFINE1 [fine1_d] [FINE1] fine_bridge1
AFINE0 [fine0_d] [FINE0] fine_bridge0
XDONEBUF DONE DONE_A VDD VSS sg13g2_buf_1

* WIRE LOADS
CwMDP MDP VSS 40f
CwMDN MDN VSS 40f
CwIFP IFP VSS 20f
CwIFN IFN VSS 20f
CwDIP DIP VSS 20f
CwDIN DIN VSS 20f
CwVBG VBG VSS 20f
CwVBR VBR VSS 10f
CwRD RD VSS 10f
CwVICM VICM VSS 30f
CwVRD VRD VSS 20f
CwVOCM VOCM VSS 30f
CwIBT IBT VSS 10f
CwCLKB CLKB VSS 10f
.ends odimix
