supply: the supply current of each block, from a transient after start-up at code 32
* Each block is fed by its own source at vdd, so that its current is read apart
* from the others. en rises at 2 ns; the currents are averaged from 70 to
* 110 ns, with the LO running at code 32 in band 2, vtune at 0. The comparator's
* strobe stays low, as after cal_done, and the logic's supply is not simulated
* (sar_cal is RTL; its power is the flow's estimate).

* SUPPLIES
vbias vdd_bias 0 {vdd}
vcore vdd_core 0 {vdd}
vbuf_i vdd_buf_i 0 {vdd}
vbuf_q vdd_buf_q 0 {vdd}
vcomp vdd_comp 0 {vdd}
vdac vdd_dac 0 {vdd}
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}

* CONTROLS
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 0.6
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 0.6
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd_drive 0 sg13g2_buf_1
xband0 band0 band0_drive vdd_drive 0 sg13g2_buf_1

* CODE 32
* seg4 and fine0 high, from inverters as from sar_cal_cosim.
vseg4 seg4_n 0 0
vfine0 fine0_n 0 0
xseg4 seg4 seg4_n vdd_drive 0 sg13g2_inv_4
xfine0 fine0 fine0_n vdd_drive 0 sg13g2_inv_2

* IP BLOCKS
xbias vdd_bias 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd_dac 0 0 0 0 seg4 0 0 0 0 0 0 0 0 0 0 0 fine0 trim_i trim_q trim_dac
xcore vdd_core 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xwires 0 i_p i_n q_p q_n trim_i trim_q qvco_core_wires
xcoil_i i_p i_n 0 tank_coil
xcoil_q q_p q_n 0 tank_coil
xbuf_i vdd_buf_i 0 i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd_buf_q 0 q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer
xdet 0 lo_i_p lo_i_n lo_q_p lo_q_n vdet det_p det_n phase_detector
xcomp vdd_comp 0 det_p det_n 0 dec pb_pre comparator

* MIXER QUAD LOADS
xquad_i vdd_load 0 lo_i_p lo_i_n mixer_quad
xquad_q vdd_load 0 lo_q_p lo_q_n mixer_quad

* TANK NOISE
* As in the trim bench, so that start-up needs no initial condition.
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.include $ROOT/benches/mixer_quad.spice
.options method=gear reltol=1e-3

.control
save v(lo_i_p) v(lo_i_n) i(vbias) i(vcore) i(vbuf_i) i(vbuf_q) i(vcomp) i(vdac) i(vdrive)
tran 5p 110n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let bias = -i(vbias)
let core = -i(vcore)
let buffer_i = -i(vbuf_i)
let buffer_q = -i(vbuf_q)
let comparator = -i(vcomp)
let dac = -i(vdac)
let drivers = -i(vdrive)
set wr_singlescale
set wr_vecnames
wrdata supply.txt lo_i bias core buffer_i buffer_q comparator dac drivers
.endc
.end
