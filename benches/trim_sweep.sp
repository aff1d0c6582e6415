trim_sweep: phase and amplitude at all 64 trim codes, in the lower half of the band
* Band 2 with vtune at 0, as the trim bench (band 3 lies under the band at ss_cold
* with the extracted core). Code 0 from 0 to 120 ns, long enough
* for the start-up to settle (the LO amplitude is still rising 50 ns after enable
* at ss_hot), then codes 1 to 63 in turn, 15 ns each; the record ends at 1065 ns.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
xband1 band1 vdd vdd 0 sg13g2_buf_1
xband0 band0 0 vdd 0 sg13g2_buf_1

* TRIM CODE SEQUENCE
* Complement drives into inverters, as from sar_cal_cosim. Segment s is
* selected for codes 8s to 8s + 7, fine line f for each code whose three low
* bits are f.
vseg0 seg0_n 0 pulse(0 {vdd} 225n 0.1n 0.1n 10u 20u)
vseg1 seg1_n 0 pulse({vdd} 0 225n 0.1n 0.1n 119.9n 20u)
vseg2 seg2_n 0 pulse({vdd} 0 345n 0.1n 0.1n 119.9n 20u)
vseg3 seg3_n 0 pulse({vdd} 0 465n 0.1n 0.1n 119.9n 20u)
vseg4 seg4_n 0 pulse({vdd} 0 585n 0.1n 0.1n 119.9n 20u)
vseg5 seg5_n 0 pulse({vdd} 0 705n 0.1n 0.1n 119.9n 20u)
vseg6 seg6_n 0 pulse({vdd} 0 825n 0.1n 0.1n 119.9n 20u)
vseg7 seg7_n 0 pulse({vdd} 0 945n 0.1n 0.1n 119.9n 20u)
vfine0 fine0_n 0 pulse(0 {vdd} 120n 0.1n 0.1n 104.9n 120n)
vfine1 fine1_n 0 pulse({vdd} 0 120n 0.1n 0.1n 14.9n 120n)
vfine2 fine2_n 0 pulse({vdd} 0 135n 0.1n 0.1n 14.9n 120n)
vfine3 fine3_n 0 pulse({vdd} 0 150n 0.1n 0.1n 14.9n 120n)
vfine4 fine4_n 0 pulse({vdd} 0 165n 0.1n 0.1n 14.9n 120n)
vfine5 fine5_n 0 pulse({vdd} 0 180n 0.1n 0.1n 14.9n 120n)
vfine6 fine6_n 0 pulse({vdd} 0 195n 0.1n 0.1n 14.9n 120n)
vfine7 fine7_n 0 pulse({vdd} 0 210n 0.1n 0.1n 14.9n 120n)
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
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim_i trim_q trim_dac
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

* TANK NOISE, as in the trim bench
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 5p 1065n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
set wr_singlescale
set wr_vecnames
wrdata trim_sweep.txt lo_i lo_q
.endc
.end
