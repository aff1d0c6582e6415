.subckt sar_cal_cosim vdd vss clk en bias_ok dec code5 code4 code3 code2 code1 code0
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ strobe cal_done

* INPUT BRIDGES
* The two thresholds are equal on purpose. With a band between them clk
* reaches Icarus as 0, x, 1, each step is an edge in Verilog, and every flop
* is clocked twice.
ain [clk en bias_ok dec] [clk_d en_d bias_ok_d dec_d] sar_cal_adc
.model sar_cal_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* LOGIC
* The deck gives the d_cosim model card sar_cal_model, whose delay parameter
* is the output delay (dac_bridge has none).
alogic [clk_d en_d bias_ok_d dec_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d
+ seg7_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ strobe_d cal_done_d] sar_cal_model

* OUTPUT BRIDGES
* code5 to code0 are a read-back for the benches and drive nothing.
aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d cal_done_d]
+ [code5 code4 code3 code2 code1 code0 strobe_a cal_done_a] sar_cal_dac
.model sar_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* The selects leave the bridge inverted (out_low at vdd), so that each kit
* driver is a single inverter: two transistors a line instead of a buffer's
* four, which shortens the whole-chain runs.
asel [seg7_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [seg7_n seg6_n seg5_n seg4_n seg3_n seg2_n seg1_n seg0_n
+ fine7_n fine6_n fine5_n fine4_n fine3_n fine2_n fine1_n fine0_n] sar_cal_dac_n
.model sar_cal_dac_n dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* DRIVERS
* A segment line carries 16 switch gates of 10 um and a fine line two of
* 24 um; inv_4 and inv_2 bring them to 90% of vdd within 0.55 ns of the
* bridge edge at ss_cold and ss_hot.
xseg7 seg7 seg7_n vdd vss sg13g2_inv_4
xseg6 seg6 seg6_n vdd vss sg13g2_inv_4
xseg5 seg5 seg5_n vdd vss sg13g2_inv_4
xseg4 seg4 seg4_n vdd vss sg13g2_inv_4
xseg3 seg3 seg3_n vdd vss sg13g2_inv_4
xseg2 seg2 seg2_n vdd vss sg13g2_inv_4
xseg1 seg1 seg1_n vdd vss sg13g2_inv_4
xseg0 seg0 seg0_n vdd vss sg13g2_inv_4
xfine7 fine7 fine7_n vdd vss sg13g2_inv_2
xfine6 fine6 fine6_n vdd vss sg13g2_inv_2
xfine5 fine5 fine5_n vdd vss sg13g2_inv_2
xfine4 fine4 fine4_n vdd vss sg13g2_inv_2
xfine3 fine3 fine3_n vdd vss sg13g2_inv_2
xfine2 fine2 fine2_n vdd vss sg13g2_inv_2
xfine1 fine1 fine1_n vdd vss sg13g2_inv_2
xfine0 fine0 fine0_n vdd vss sg13g2_inv_2
xstrobe strobe strobe_a vdd vss sg13g2_buf_4
xcal_done cal_done cal_done_a vdd vss sg13g2_buf_1

.ends
