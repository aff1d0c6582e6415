core: I/Q phase of the drawn core with the trim inputs at the end codes of trim_dac
* Band 2 with vtune at 0, as the trim bench, and no skew.
* Code 32 from 0 to 70 ns, code 0 (setting A) from 70 to 100 ns, code 63
* (setting B) from 100 to 130 ns. Each phase is read over the last 6 ns of its
* setting.

* TRIM END CODES AND DAC OUTPUT RESISTANCE
* trim_dac's taps at codes 0, 32 and 63 (a divider of the supply, dac bench at tt)
.param code0_i={0.0860*vdd/1.2} code0_q={0.3476*vdd/1.2}
.param code32={0.2168*vdd/1.2}
.param code63_i={0.3435*vdd/1.2} code63_q={0.0901*vdd/1.2}
.param trim_rppd_l=3.6u  $ rppd w=0.5u, about 2 kohm

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd 0 sg13g2_buf_1
xband0 band0 band0_drive vdd 0 sg13g2_buf_1

* TRIM INPUTS
vti trim_i_drive 0 pwl(0 {code32} 70n {code32} 70.1n {code0_i} 100n {code0_i} 100.1n {code63_i})
vtq trim_q_drive 0 pwl(0 {code32} 70n {code32} 70.1n {code0_q} 100n {code0_q} 100.1n {code63_q})
xrti trim_i_drive trim_i 0 rppd w=0.5u l={trim_rppd_l} m=1 b=0
xrtq trim_q_drive trim_q 0 rppd w=0.5u l={trim_rppd_l} m=1 b=0

* IP BLOCKS
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xcore vdd 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xcoil_i i_p i_n 0 tank_coil
xcoil_q q_p q_n 0 tank_coil
xbuf_i vdd 0 i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd 0 q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer

* MIXER QUAD LOADS
xquad_i vdd 0 lo_i_p lo_i_n mixer_quad
xquad_q vdd 0 lo_q_p lo_q_n mixer_quad

* TANK NOISE
* The seeded start-up current of the trim bench, redrawn every 100 ps.
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/build/xschem/bias_gen.sub.spice
.include $ROOT/build/xschem/lo_buffer.sub.spice
.include $ROOT/spice/tank_coil.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 5p 130n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
set wr_singlescale
set wr_vecnames
wrdata core.txt lo_i lo_q
.endc
.end
