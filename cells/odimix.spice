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
* Each code bit has a model of its own, so a bench can force one bit by its levels.
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model done_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model code_bridge0 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model code_bridge1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model code_bridge2 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model code_bridge3 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model code_bridge4 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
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
XDAC IREF CODE4 CODE3 CODE2 CODE1 CODE0 VBR VBG RD IBT VDD VSS bias_dac
XCMP RD VRD CLKB CMP VDD VSS comparator

* LOGIC INTERFACE
XCLKBUF CLKB CLK VDD VSS sg13g2_buf_1
ACLK [CLKB RST_N START CMP] [clk_d rst_n_d start_d cmp_d] logic_in
ASAR [clk_d rst_n_d start_d cmp_d] [done_d code4_d code3_d code2_d code1_d code0_d] calibration_logic
ADONE [done_d] [DONE_A] done_bridge
ACODE4 [code4_d] [CODE4_A] code_bridge4
ACODE3 [code3_d] [CODE3_A] code_bridge3
ACODE2 [code2_d] [CODE2_A] code_bridge2
ACODE1 [code1_d] [CODE1_A] code_bridge1
ACODE0 [code0_d] [CODE0_A] code_bridge0
XDONEBUF DONE DONE_A VDD VSS sg13g2_buf_1
XCODEBUF4 CODE4 CODE4_A VDD VSS sg13g2_buf_1
XCODEBUF3 CODE3 CODE3_A VDD VSS sg13g2_buf_1
XCODEBUF2 CODE2 CODE2_A VDD VSS sg13g2_buf_1
XCODEBUF1 CODE1 CODE1_A VDD VSS sg13g2_buf_1
XCODEBUF0 CODE0 CODE0_A VDD VSS sg13g2_buf_1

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
