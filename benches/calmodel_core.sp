calmodel core run: LO phase, detector and start-up against the trim code
* en rises at 2 ns with the code at 32; the code then steps as the schedule in
* calmodel_codes.spice says, which benches/calmodel.py writes beside this deck.
* Band 2 with vtune at 0 (5.42 to 5.49 GHz in the trim bench) and the chain's
* 24 fF wire load on i_p, so the model starts from a pre-trim error of several
* degrees as the chain does.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd 0 sg13g2_buf_1
xband0 band0 band0_drive vdd 0 sg13g2_buf_1

* TRIM CODE SEQUENCE
* Complement drives into inverters, as from sar_cal_cosim.
.include calmodel_codes.spice
xseg7 seg7 seg7_n vdd 0 sg13g2_inv_4
xseg6 seg6 seg6_n vdd 0 sg13g2_inv_4
xseg5 seg5 seg5_n vdd 0 sg13g2_inv_4
xseg4 seg4 seg4_n vdd 0 sg13g2_inv_4
xseg3 seg3 seg3_n vdd 0 sg13g2_inv_4
xseg2 seg2 seg2_n vdd 0 sg13g2_inv_4
xseg1 seg1 seg1_n vdd 0 sg13g2_inv_4
xseg0 seg0 seg0_n vdd 0 sg13g2_inv_4
xfine7 fine7 fine7_n vdd 0 sg13g2_inv_2
xfine6 fine6 fine6_n vdd 0 sg13g2_inv_2
xfine5 fine5 fine5_n vdd 0 sg13g2_inv_2
xfine4 fine4 fine4_n vdd 0 sg13g2_inv_2
xfine3 fine3 fine3_n vdd 0 sg13g2_inv_2
xfine2 fine2 fine2_n vdd 0 sg13g2_inv_2
xfine1 fine1 fine1_n vdd 0 sg13g2_inv_2
xfine0 fine0 fine0_n vdd 0 sg13g2_inv_2

* IP BLOCKS
* The comparator is the detector's load; its strobe stays low.
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim_i trim_q trim_dac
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

* SKEW AND TANK NOISE
* Tank noise as in the trim bench.
xskew i_p 0 cparasitic c=24f
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(det_p) v(det_n) v(trim_i) v(trim_q) v(bias_ok)
tran 5p 111n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let det = v(det_p)-v(det_n)
let trim_i = v(trim_i)
let trim_q = v(trim_q)
let bias_ok = v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata calmodel_core.txt lo_i lo_q det trim_i trim_q bias_ok
.endc
.end
