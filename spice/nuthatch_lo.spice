* nuthatch-lo top level. The deck that includes it defines the d_cosim model
* card sar_cal_model and includes tank_coil, qvco_core_wires, sar_cal_cosim and
* the kit's standard cells.
.subckt nuthatch_lo vdd vss en clk vtune_p vtune_n band1 band0
+ lo_i_p lo_i_n lo_q_p lo_q_n cal_done

* BIAS
xbias vdd vss en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen

* QVCO AND COILS
xcore vdd vss i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xwires vss i_p i_n q_p q_n trim_i trim_q qvco_core_wires
xcoil_i i_p i_n vss tank_coil
xcoil_q q_p q_n vss tank_coil

* LO BUFFERS
xbuf_i vdd vss i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd vss q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer

* CALIBRATION LOOP
* det_p - det_n is positive while Q lags I by less than 90 degrees, a higher
* code raises the phase, and dec = 1 keeps the trial bit.
xdet vss lo_i_p lo_i_n lo_q_p lo_q_n vdet det_p det_n phase_detector
xcomp vdd vss det_p det_n strobe dec pb_pre comparator
xlogic vdd vss clk en bias_ok dec code5 code4 code3 code2 code1 code0
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ strobe cal_done sar_cal_cosim
xdac vdd vss seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim_i trim_q trim_dac
.ends nuthatch_lo
