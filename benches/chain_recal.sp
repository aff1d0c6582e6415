chain_recal: calibrate, move vtune across band 0, calibrate again by a short en low pulse
* The whole IP as in the chain bench, with the same 12 fF skew on i_p. en rises at
* 10 ns with vtune at the top of band 0 and the first calibration ends near 355 ns.
* vtune then ramps in 20 ns (400 to 420 ns) to the bottom of band 0, as a
* synthesiser moving to another channel would, and the code from the top stays
* in force until en goes low for 50 ns (455 to 505 ns). That pulse is shorter
* than the bias hold of bias_gen, so the VCOs and buffers keep running while
* the SAR restarts; the second calibration ends near 850 ns and the record at 900 ns.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd} 455n {vdd} 455.1n 0 505n 0 505.1n {vdd})
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_drive clk 100
vtp vtp_drive 0 pwl(0 0.9 400n 0.9 420n 0.3)
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 pwl(0 0.3 400n 0.3 420n 0.9)
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 0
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

* SKEW AND TANK NOISE, as in the chain bench
xskew xlo.i_p 0 cparasitic c=12f
inoise_i xlo.i_p xlo.i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q xlo.q_p xlo.q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/sar_cal_cosim.spice
.include $ROOT/spice/nuthatch_lo.spice
.include $ROOT/benches/mixer_quad.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-3

.control
* d_cosim allows one analysis a run: no operating point before the transient
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(cal_done) v(en) v(vdd) v(xlo.code5) v(xlo.code4) v(xlo.code3) v(xlo.code2) v(xlo.code1) v(xlo.code0)
tran 5p 900n 0 5p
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
