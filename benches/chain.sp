chain: the whole IP calibrating in the upper half of the band
* en rises at 10 ns and stays high, with band 0 and vtune at -0.3 V throughout.
* The calibration ends near 355 ns (375 ns at ss_hot, where bias_ok comes a
* clock later) and the record at 420 ns. A 24 fF wire load on i_p gives the loop
* a phase error of several degrees to correct. The recalibration after a channel
* move is the chain_recal bench.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_drive clk 100
vtp vtp_drive 0 0.45
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.75
rtn vtn_drive vtune_n 1k
xband1 band1 0 vdd 0 sg13g2_buf_1
xband0 band0 0 vdd 0 sg13g2_buf_1

* THE IP
xlo vdd 0 en clk vtune_p vtune_n band1 band0 lo_i_p lo_i_n lo_q_p lo_q_n cal_done nuthatch_lo
.model sar_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"] delay=100p

* MIXER QUAD LOADS AND CAL_DONE LOAD
xquad_i vdd 0 lo_i_p lo_i_n mixer_quad
xquad_q vdd 0 lo_q_p lo_q_n mixer_quad
xdone done_out cal_done vdd 0 sg13g2_buf_1

* SKEW AND TANK NOISE
* Tank noise as in the tune and trim benches.
xskew xlo.i_p 0 cparasitic c=24f
inoise_i xlo.i_p xlo.i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q xlo.q_p xlo.q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/spice/sar_cal_cosim.spice
.include $ROOT/spice/nuthatch_lo.spice
.include $ROOT/benches/mixer_quad.spice
* Trapezoidal integration: with the co-simulated SAR in the deck, gear rejects
* about one time point in six and costs a third more CPU (design note
* "Co-simulated decks cost a third more with the gear method").
.options method=trap reltol=1e-3

.control
* d_cosim allows one analysis a run: no operating point before the transient
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(cal_done) v(en) v(vdd) i(vdd) v(xlo.code5) v(xlo.code4) v(xlo.code3) v(xlo.code2) v(xlo.code1) v(xlo.code0)
tran 5p 420n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let done = v(cal_done)
let enable = v(en)
let supply_power = -i(vdd)*v(vdd)
let code = (v(xlo.code5)*32+v(xlo.code4)*16+v(xlo.code3)*8+v(xlo.code2)*4+v(xlo.code1)*2+v(xlo.code0))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain.txt lo_i lo_q done enable supply_power code
.endc
.end
