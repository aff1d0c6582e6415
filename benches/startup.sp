startup: enable to 90% of the LO amplitude, from a seeded tank noise current
* Band 2 with vtune at 0, near 5.3 GHz, low in the band where the tank loss is highest;
* band 3 lies under the band at ss_cold with the extracted core.
.param noise_sigma=1u

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
xband1 band1 vdd vdd 0 sg13g2_buf_1
xband0 band0 0 vdd 0 sg13g2_buf_1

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
* Gaussian current across each tank, redrawn every 10 ps. Its sigma is set
* below from the input-referred noise density of a .noise run of the tank.
inoise_i i_p i_n dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
inoise_q q_p q_n dc 0 trrandom(2 10p 0 {noise_sigma} 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
* Sparse 1.3 rather than the configuration's KLU: ngspice runs no .noise with KLU.
.options method=gear reltol=1e-3 sparse

.control
* noise sizing at the enabled operating point
noise v(i_p,i_n) inoise_i lin 3 5.4e9 5.6e9
setplot noise1
let density = mean(inoise_spectrum)
let density_pa = density*1e12
let sigma = density*sqrt(1/(2*10e-12))
echo "noise_density_pa = $&density_pa"
alterparam noise_sigma = $&sigma
reset

save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(i_p) v(i_n)
tran 5p 130n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let tank_i = v(i_p)-v(i_n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt lo_i lo_q tank_i
.endc
.end
