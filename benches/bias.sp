bias_gen start-up from enable and from a supply ramp

.param tramp=2u vmin=1.14 ten=20n tstop=2.2u
.csparam vdd={vdd} tramp={tramp} vmin={vmin} ten={ten} tstop={tstop}

* CONSUMER STAND-INS
.subckt tail10 d g vss
xm0 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm1 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm2 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm3 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm4 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm5 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm6 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm7 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm8 d g vss vss sg13_lv_nmos w=5u l=0.5u
xm9 d g vss vss sg13_lv_nmos w=5u l=0.5u
.ends

.subckt pload4 d g vdd
xm0 d g vdd vdd sg13_lv_pmos w=10u l=0.5u
xm1 d g vdd vdd sg13_lv_pmos w=10u l=0.5u
xm2 d g vdd vdd sg13_lv_pmos w=10u l=0.5u
xm3 d g vdd vdd sg13_lv_pmos w=10u l=0.5u
.ends

* gate fed through rppd
.subckt rcgate in vss r=40u c=10u
xr in g vss rppd w=0.5e-6 l={r} m=1 b=0
xc g vss cap_cmim w={c} l={c} m=1
.ends

* Every copy drain sits near the voltage of its reference diode, so the
* measured current is the reference current scaled by the copy count.
.subckt loaded vdd vss en bias_ok
vsupply vdd vdd_bias 0
xbias vdd_bias vss en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen

* two VCO tails of 3 mA
xc0 core_d nb_core vss tail10
xc1 core_d nb_core vss tail10
xc2 core_d nb_core vss tail10
xc3 core_d nb_core vss tail10
xc4 core_d nb_core vss tail10
xc5 core_d nb_core vss tail10
vcore core_r core_d 0
xrcore vdd core_r vss rppd w=10e-6 l=4e-6 m=1 b=0

* two LO buffer tails of 5.5 mA
xb00 buf_d nb_buf vss tail10
xb01 buf_d nb_buf vss tail10
xb02 buf_d nb_buf vss tail10
xb03 buf_d nb_buf vss tail10
xb04 buf_d nb_buf vss tail10
xb05 buf_d nb_buf vss tail10
xb06 buf_d nb_buf vss tail10
xb07 buf_d nb_buf vss tail10
xb08 buf_d nb_buf vss tail10
xb09 buf_d nb_buf vss tail10
xb10 buf_d nb_buf vss tail10
vbuf buf_r buf_d 0
xrbuf vdd buf_r vss rppd w=20e-6 l=4e-6 m=1 b=0

* buffer active loads and preamp tail
xl0 load_d pb_load vdd pload4
xl1 load_d pb_load vdd pload4
vload load_d load_r 0
xrload load_r vss vss rppd w=2e-6 l=4.5e-6 m=1 b=0
xp0 pre_d pb_pre vdd pload4
vpre pre_d pre_r 0
xrpre pre_r vss vss rppd w=1e-6 l=9e-6 m=1 b=0

* coupling gates, buffer inputs and detector channels
xk0 vcpl vss rcgate
xk1 vcpl vss rcgate
xk2 vcpl vss rcgate
xk3 vcpl vss rcgate
xv0 vbuf vss rcgate
xv1 vbuf vss rcgate
xv2 vbuf vss rcgate
xv3 vbuf vss rcgate
xd0 vdet vss rcgate r=38u c=18u
xd1 vdet vss rcgate r=38u c=18u
xd2 vdet vss rcgate r=38u c=18u
xd3 vdet vss rcgate r=38u c=18u
.ends

* (A) ENABLE STEP
vsa vdd_a 0 {vdd}
vena ena_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
rena ena_src en_a 1k
xa vdd_a 0 en_a ok_a loaded

* (B) SUPPLY RAMP
vsb sb_src 0 pwl(0 0 {tramp} {vdd})
rsb sb_src vdd_b 0.2
renb vdd_b en_b 1k
xb vdd_b 0 en_b ok_b loaded

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xa.vsupply) i(v.xa.vcore) i(v.xa.vbuf) i(v.xa.vload) i(v.xa.vpre) v(ok_a) v(ok_b) v(vdd_b)
+ i(v.xb.vcore) i(v.xb.vbuf) i(v.xb.vload) i(v.xb.vpre)
tran 0.1n $&tstop 0 5n

* END OF RECORD
let tend = tstop - 1n
meas tran core_a find i(v.xa.vcore) at=tend
meas tran buf_a find i(v.xa.vbuf) at=tend
meas tran load_a find i(v.xa.vload) at=tend
meas tran pre_a find i(v.xa.vpre) at=tend
meas tran core_b find i(v.xb.vcore) at=tend
meas tran buf_b find i(v.xb.vbuf) at=tend
meas tran load_b find i(v.xb.vload) at=tend
meas tran pre_b find i(v.xb.vpre) at=tend
meas tran supply_a find i(v.xa.vsupply) at=tend
meas tran okend_a find v(ok_a) at=tend

* WINDOWS, 60 TO 140% OF THE DESIGN CURRENTS
let in_core = (core_a ge 3.6m) and (core_a le 8.4m) and (core_b ge 3.6m) and (core_b le 8.4m)
let in_buf = (buf_a ge 6.6m) and (buf_a le 15.4m) and (buf_b ge 6.6m) and (buf_b le 15.4m)
let in_load = (load_a ge 480u) and (load_a le 1.12m) and (load_b ge 480u) and (load_b le 1.12m)
let in_pre = (pre_a ge 120u) and (pre_a le 280u) and (pre_b ge 120u) and (pre_b le 280u)
let long_enough = (tend - ten ge 100n) and (tend - tramp ge 100n)
let valid = in_core and in_buf and in_load and in_pre and long_enough

* START TIMES
* Record (b) counts from the moment the supply reaches the 1.14 V minimum,
* not from the end of the ramp, because that is the later deadline wherever
* the corner supply is above 1.14 V. A current that is already up by then
* counts as zero.
meas tran t90_a when i(v.xa.vcore)=0.9*core_a cross=last
meas tran t90_b when i(v.xb.vcore)=0.9*core_b cross=last
let tmin_b = tramp * ((vdd gt vmin) * vmin / vdd + (vdd le vmin))
let start_a = t90_a - ten
let start_b = (t90_b - tmin_b) * (t90_b gt tmin_b)
let start_ns = 1e9 * ((start_a ge start_b) * start_a + (start_a lt start_b) * start_b)
if valid
  print start_ns
end

meas tran tok_a when v(ok_a)=0.5*vdd rise=last
let ok_ns = 1e9 * (tok_a - ten)
if okend_a gt 0.5*vdd
  print ok_ns
end
let current_ua = 1e6 * supply_a
print current_ua

* SUPPLY DETECTOR
* The supply at which bias_ok last rises during the ramp of record (b): the
* detector's threshold, which must stay under the 1.14 V minimum supply.
meas tran tok_b when v(ok_b)=0.5 rise=last
meas tran ok_threshold_v find v(vdd_b) at=tok_b
print ok_threshold_v
.endc
.end
