dac_step: trim_dac code steps 32 to 48 and 48 to 40 into the oscillating core
* The core starts at code 32 in band 2 with vtune at 0, as the trim bench (band 3
* falls under the band at ff, 85 C with wcs capacitors); the code moves to 48 at
* 60 ns and to 40 at 90 ns. The DAC outputs are recorded. vtune_diff, the
* differential tuning voltage, is 0 at the sign-off corners; a corner whose LO
* falls under the band there raises it, as a receiver tunes up to its channel.

* SUPPLY AND CONTROLS
.param vtune_diff=0
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
vtp vtp_drive 0 {0.6+vtune_diff/2}
rtp vtp_drive vtune_p 1k
vtn vtn_drive 0 {0.6-vtune_diff/2}
rtn vtn_drive vtune_n 1k
vb1 band1_drive 0 {vdd}
vb0 band0_drive 0 0
xband1 band1 band1_drive vdd 0 sg13g2_buf_1
xband0 band0 band0_drive vdd 0 sg13g2_buf_1

* TRIM CODE 32, 48, 40
vseg6 seg6_n 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 90n 0 90.1n {vdd})
vseg5 seg5_n 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
vseg4 seg4_n 0 pwl(0 0 60n 0 60.1n {vdd})
xseg6 seg6 seg6_n vdd 0 sg13g2_inv_4
xseg5 seg5 seg5_n vdd 0 sg13g2_inv_4
xseg4 seg4 seg4_n vdd 0 sg13g2_inv_4

* IP BLOCKS
* fine0 stays selected throughout, tied high; the unused selects are tied low.
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
xdac vdd 0 0 seg6 seg5 seg4 0 0 0 0 0 0 0 0 0 0 0 vdd trim_i trim_q trim_dac
xcore vdd 0 i_p i_n q_p q_n vtune_p vtune_n band0 band1 trim_i trim_q nb_core vcpl qvco_core
xwires 0 i_p i_n q_p q_n trim_i trim_q qvco_core_wires
xcoil_i i_p i_n 0 tank_coil
xcoil_q q_p q_n 0 tank_coil
xbuf_i vdd 0 i_p i_n lo_i_p lo_i_n nb_buf pb_load vbuf lo_buffer
xbuf_q vdd 0 q_p q_n lo_q_p lo_q_n nb_buf pb_load vbuf lo_buffer

* TANK NOISE, as in the trim bench
inoise_i i_p i_n dc 0 trrandom(2 100p 0 0.41u 0)
inoise_q q_p q_n dc 0 trrandom(2 100p 0 0.41u 0)

.include $ROOT/spice/tank_coil.spice
.include $ROOT/spice/qvco_core_wires.spice
.options method=gear reltol=1e-3

.control
save v(trim_i) v(trim_q) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 5p 120n 0 5p
let lo_i = v(lo_i_p)-v(lo_i_n)
let lo_q = v(lo_q_p)-v(lo_q_n)
let trim_i = v(trim_i)
let trim_q = v(trim_q)
set wr_singlescale
set wr_vecnames
wrdata dac_step.txt lo_i lo_q trim_i trim_q
.endc
.end
