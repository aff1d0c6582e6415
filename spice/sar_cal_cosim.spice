.subckt sar_cal_cosim vdd vss clk en bias_ok dec code5 code4 code3 code2 code1 code0 strobe cal_done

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
+ [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d cal_done_d] sar_cal_model

* OUTPUT BRIDGES
aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d cal_done_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a strobe_a cal_done_a] sar_cal_dac
.model sar_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* DRIVERS
xcode5 code5 code5_a vdd vss sg13g2_buf_4
xcode4 code4 code4_a vdd vss sg13g2_buf_4
xcode3 code3 code3_a vdd vss sg13g2_buf_4
xcode2 code2 code2_a vdd vss sg13g2_buf_4
xcode1 code1 code1_a vdd vss sg13g2_buf_4
xcode0 code0 code0_a vdd vss sg13g2_buf_4
xstrobe strobe strobe_a vdd vss sg13g2_buf_4
xcal_done cal_done cal_done_a vdd vss sg13g2_buf_1

.ends
