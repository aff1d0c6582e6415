tune: four bands at both ends of the control range in one record
* Segments of the record (ns): band 0 low 0-60, band 0 high 60-80,
* band 1 high 80-100, band 1 low 100-120, band 2 low 120-140,
* band 2 high 140-160, band 3 high 160-180, band 3 low 180-200.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 pwl(0 0.3 60n 0.3 60.1n 0.9 100n 0.9 100.1n 0.3 140n 0.3 140.1n 0.9 180n 0.9 180.1n 0.3)
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 pwl(0 0.9 60n 0.9 60.1n 0.3 100n 0.3 100.1n 0.9 140n 0.9 140.1n 0.3 180n 0.3 180.1n 0.9)
rtn vtn_drive vtune_n 1k
vb0 band0_drive 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd})
vb1 band1_drive 0 pwl(0 0 120n 0 120.1n {vdd})
xband0 band0 band0_drive vdd 0 sg13g2_buf_1
xband1 band1 band1_drive vdd 0 sg13g2_buf_1

* TRIM CODE 32
* A static code: seg4 and fine0 tied high, the other selects tied low.

* IP BLOCKS
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 vdd trim_i trim_q trim_dac
xcore vdd 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xwires 0 i_p i_n q_p q_n trim_i trim_q qvco_core_wires
xcoil_i i_p i_n 0 tank_coil
xcoil_q q_p q_n 0 tank_coil
xbuf_i vdd 0 i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd 0 q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer
xdet 0 lo_i_p lo_i_n lo_q_p lo_q_n vdet det_p det_n phase_detector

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
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 5p 200n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
set wr_singlescale
set wr_vecnames
wrdata tune.txt lo_i lo_q
.endc
.end
