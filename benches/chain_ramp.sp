chain_ramp: the whole IP with en tied high while the supply ramps from 0 to vdd in 2 us
* en follows the supply through 1 kohm and the 50 MHz clock comes through a kit
* buffer on the same supply, so neither is stronger than the supply allows. The
* SAR must stay in reset until bias_ok, which needs the supply detector of
* bias_gen, and calibrate near full supply. Same 24 fF skew on i_p as the
* chain bench. Band 0 with vtune at -0.3 V, the upper half of the band, as the
* chain's first calibration. The record ends 350 ns after the ramp.

.param tramp=2u
.csparam tramp={tramp} vdd={vdd}

* SUPPLY AND CONTROLS
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 1k
vclk clk_drive 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
rclk clk_drive clk_in 100
xclk clk clk_in vdd 0 sg13g2_buf_1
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

* SKEW AND TANK NOISE, as in the chain bench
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
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(cal_done) v(vdd) v(xlo.bias_ok) v(xlo.strobe) v(xlo.code5) v(xlo.code4) v(xlo.code3) v(xlo.code2) v(xlo.code1) v(xlo.code0)
tran 5p 2.35u 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let done = v(cal_done)
let supply = v(vdd)
let bias_ok = v(xlo.bias_ok)
let strobe = v(xlo.strobe)
let code = (v(xlo.code5)*32+v(xlo.code4)*16+v(xlo.code3)*8+v(xlo.code2)*4+v(xlo.code1)*2+v(xlo.code0))/(v(vdd)+1e-3)
set wr_singlescale
set wr_vecnames
wrdata chain_ramp.txt lo_i lo_q done supply bias_ok strobe code
.endc
.end
