trim: phase, amplitude and detector output against the trim code
* Codes held in turn (ns): 32 from 0, 31 from 60, 33 from 85, 16 from 110,
* 48 from 135, 0 from 160, 63 from 185 to 210.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
vband band_drive 0 0
xband0 band0 band_drive vdd 0 sg13g2_buf_1
xband1 band1 band_drive vdd 0 sg13g2_buf_1

* TRIM CODE SEQUENCE
vcode5 code5_drive 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 85n 0 85.1n {vdd} 110n {vdd} 110.1n 0 135n 0 135.1n {vdd} 160n {vdd} 160.1n 0 185n 0 185.1n {vdd})
vcode4 code4_drive 0 pwl(0 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0 110n 0 110.1n {vdd} 160n {vdd} 160.1n 0 185n 0 185.1n {vdd})
vcode3 code3_drive 0 pwl(0 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0 185n 0 185.1n {vdd})
vcode2 code2_drive 0 pwl(0 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0 185n 0 185.1n {vdd})
vcode1 code1_drive 0 pwl(0 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0 185n 0 185.1n {vdd})
vcode0 code0_drive 0 pwl(0 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0 185n 0 185.1n {vdd})
xc5 code5 code5_drive vdd 0 sg13g2_buf_1
xc4 code4 code4_drive vdd 0 sg13g2_buf_1
xc3 code3 code3_drive vdd 0 sg13g2_buf_1
xc2 code2 code2_drive vdd 0 sg13g2_buf_1
xc1 code1 code1_drive vdd 0 sg13g2_buf_1
xc0 code0 code0_drive vdd 0 sg13g2_buf_1

* IP BLOCKS
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 code5 code4 code3 code2 code1 code0 trim_i trim_q trim_dac
xcore vdd 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xcoil_i i_p i_n 0 tank_coil
xcoil_q q_p q_n 0 tank_coil
xbuf_i vdd 0 i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd 0 q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer
xdet 0 lo_i_p lo_i_n lo_q_p lo_q_n vdet det_p det_n phase_detector
xcomp vdd 0 det_p det_n 0 dec pb_pre comparator

* MIXER QUAD LOADS
xquad_i vdd 0 lo_i_p lo_i_n mixer_quad
xquad_q vdd 0 lo_q_p lo_q_n mixer_quad

* TANK NOISE
* Gaussian current across each tank with the density of the coil's thermal
* noise (4kT/Rp, Rp = 520 ohm), redrawn every 100 ps (0.41 uA), so that
* start-up needs no initial condition. The startup bench redraws every 10 ps;
* here the slower steps keep the time step long.
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/benches/mixer_quad.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(det_p) v(det_n)
tran 5p 210n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let det = v(det_p)-v(det_n)
set wr_singlescale
set wr_vecnames
wrdata trim.txt lo_i lo_q det
.endc
.end
