trim: phase, amplitude and detector against the trim code, in the lower half of the band
* Band 2 with vtune at 0, 5.32 to 5.34 GHz at the four corners (extracted core).
* Band 3 tops out near 5.2 GHz at ss_cold, too close to the band edge for a bench
* that must stay in it.
* vtune_diff, the differential tuning voltage, is 0 at the sign-off corners; a
* corner whose LO falls under the band there raises it, as a receiver tunes up.
* en rises at 2 ns. Codes held in turn (ns): 32 from 0, 48 from 45, 31 from 80,
* 33 from 97, 16 from 114, 0 from 131, 63 from 148 to 165. The move from 32 to 48
* is the SAR's first 16-code step; the detector is read at its strobe, 30 ns later.

* SUPPLY AND CONTROLS
.param vtune_diff=0
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 {0.6+vtune_diff/2}
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 {0.6-vtune_diff/2}
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd 0 sg13g2_buf_1
xband0 band0 band0_drive vdd 0 sg13g2_buf_1

* TRIM CODE SEQUENCE
* Complement drives into inverters, as from sar_cal_cosim. Selects that no
* code of the sequence uses are tied low.
vseg7 seg7_n 0 pwl(0 {vdd} 148n {vdd} 148.1n 0)
vseg6 seg6_n 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 80n 0 80.1n {vdd})
vseg4 seg4_n 0 pwl(0 0 45n 0 45.1n {vdd} 97n {vdd} 97.1n 0 114n 0 114.1n {vdd})
vseg3 seg3_n 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 97n 0 97.1n {vdd})
vseg2 seg2_n 0 pwl(0 {vdd} 114n {vdd} 114.1n 0 131n 0 131.1n {vdd})
vseg0 seg0_n 0 pwl(0 {vdd} 131n {vdd} 131.1n 0 148n 0 148.1n {vdd})
vfine7 fine7_n 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 97n 0 97.1n {vdd} 148n {vdd} 148.1n 0)
vfine1 fine1_n 0 pwl(0 {vdd} 97n {vdd} 97.1n 0 114n 0 114.1n {vdd})
vfine0 fine0_n 0 pwl(0 0 80n 0 80.1n {vdd} 114n {vdd} 114.1n 0 148n 0 148.1n {vdd})
xseg7 seg7 seg7_n vdd 0 sg13g2_inv_4
xseg6 seg6 seg6_n vdd 0 sg13g2_inv_4
xseg4 seg4 seg4_n vdd 0 sg13g2_inv_4
xseg3 seg3 seg3_n vdd 0 sg13g2_inv_4
xseg2 seg2 seg2_n vdd 0 sg13g2_inv_4
xseg0 seg0 seg0_n vdd 0 sg13g2_inv_4
xfine7 fine7 fine7_n vdd 0 sg13g2_inv_2
xfine1 fine1 fine1_n vdd 0 sg13g2_inv_2
xfine0 fine0 fine0_n vdd 0 sg13g2_inv_2

* IP BLOCKS
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 seg7 seg6 0 seg4 seg3 seg2 0 seg0 fine7 0 0 0 0 0 fine1 fine0 trim_i trim_q trim_dac
xcore vdd 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xwires 0 i_p i_n q_p q_n trim_i trim_q qvco_core_wires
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
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(det_p) v(det_n)
tran 5p 165n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let det = v(det_p)-v(det_n)
set wr_singlescale
set wr_vecnames
wrdata trim.txt lo_i lo_q det
.endc
.end
