chain_recal: the whole IP recalibrating by a short en low pulse after a channel move
* en rises at 10 ns with band 0 and vtune at -0.3 V (upper half of the band). From
* 50 to 60 ns vtune ramps to +0.2 V and band 2 is selected (lower half), as a
* synthesiser moving to another channel would, while the first calibration is
* still waiting for its first strobe. en then goes low for 20 ns (70 to 90 ns),
* which is shorter than the bias hold of bias_gen, so the VCOs and buffers keep
* running while the SAR restarts. en rises before the falling clock edge at
* 95 ns, so the restart gains a cycle. The recalibration ends near 435 ns and the
* record at 465 ns. Same 24 fF skew on i_p as the chain bench.
*
* The phase with the upper channel's code after the move (recal_phase_moved)
* needs a finished first calibration, so it is measured by the chain_long bench
* (make chain-long), a recorded run outside CI.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_drive clk 100
vtp vtp_drive 0 pwl(0 0.45 50n 0.45 60n 0.7)
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 pwl(0 0.75 50n 0.75 60n 0.5)
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 pwl(0 0 50n 0 50.1n {vdd})
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd 0 sg13g2_buf_1
xband0 band0 band0_drive vdd 0 sg13g2_buf_1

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
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(cal_done) v(en) v(xlo.code5) v(xlo.code4) v(xlo.code3) v(xlo.code2) v(xlo.code1) v(xlo.code0) v(vdd)
tran 5p 465n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let done = v(cal_done)
let enable = v(en)
let code = (v(xlo.code5)*32+v(xlo.code4)*16+v(xlo.code3)*8+v(xlo.code2)*4+v(xlo.code1)*2+v(xlo.code0))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain_recal.txt lo_i lo_q done enable code
.endc
.end
