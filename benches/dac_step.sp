trim_dac code steps 32 to 48 and 48 to 40 into the varactor load

.param tstep1=20n tstep2=40n tend=60n
.csparam tstep1={tstep1} tstep2={tstep2} tend={tend}

* CODE 32, 48 FROM 20 NS, 40 FROM 40 NS
.subckt codebit x vdd vss t0=1 t1=1 t2=1
vsrc a_src 0 pwl(0 {t0*vdd} {tstep1} {t0*vdd} {tstep1+100p} {t1*vdd} {tstep2} {t1*vdd} {tstep2+100p} {t2*vdd})
rsrc a_src a 100
xbuf x a vdd vss sg13g2_buf_1
.ends
xc5 code5 vdd 0 codebit t0=1 t1=1 t2=1
xc4 code4 vdd 0 codebit t0=0 t1=1 t2=0
xc3 code3 vdd 0 codebit t0=0 t1=0 t2=1
xc2 code2 vdd 0 codebit t0=0 t1=0 t2=0
xc1 code1 vdd 0 codebit t0=0 t1=0 t2=0
xc0 code0 vdd 0 codebit t0=0 t1=0 t2=0

vsup vdd 0 {vdd}
xdac vdd 0 code5 code4 code3 code2 code1 code0 trim_i trim_q trim_dac

* VARACTOR LOAD
* Each trim output feeds two centre nodes in qvco_core, each through a 10 kohm
* rppd into eight 7.5/0.5 um varactor channels, plus 10 fF of wiring. The
* varactor gates are held at the 0.6 V tank and coupling-gate level here, so
* the load is that of a core that is not oscillating.
vgate vg 0 0.6
.subckt branch in vg vss
xr in node vss rppd w=0.5u l=20u m=1 b=0
xv0 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv1 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv2 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv3 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv4 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv5 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv6 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
xv7 node vg node vss sg13_lv_nmos w=7.5u l=0.5u
.ends
xi0 trim_i vg 0 branch
xi1 trim_i vg 0 branch
xq0 trim_q vg 0 branch
xq1 trim_q vg 0 branch
xwi trim_i 0 cparasitic c=10f
xwq trim_q 0 cparasitic c=10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(trim_i) v(trim_q)
tran 10p $&tend 0 50p

* FINAL VALUES
meas tran i32 find v(trim_i) at=19.9n
meas tran i48 find v(trim_i) at=39.9n
meas tran i40 find v(trim_i) at=59.9n
meas tran q32 find v(trim_q) at=19.9n
meas tran q48 find v(trim_q) at=39.9n
meas tran q40 find v(trim_q) at=59.9n
let lsb = (i48 - i32)/16
let band = lsb/4

* SETTLING, LAST EXIT FROM A QUARTER-LSB BAND
let ti = v(trim_i)
let tq = v(trim_q)
let win1 = (time ge tstep1) * (time lt 39.9n)
let win2 = (time ge tstep2) * (time lt 59.9n)
let out_i1 = win1 * (abs(ti - i48) gt band)
let out_q1 = win1 * (abs(tq - q48) gt band)
let out_i2 = win2 * (abs(ti - i40) gt band)
let out_q2 = win2 * (abs(tq - q40) gt band)
let s = vector(4)
let s[0] = maximum(out_i1 * time) - tstep1
let s[1] = maximum(out_q1 * time) - tstep1
let s[2] = maximum(out_i2 * time) - tstep2
let s[3] = maximum(out_q2 * time) - tstep2
let settle_ns = 1e9 * maximum(s)

* Print no settling time when a step is missing or the wrong size. The ladders'
* steps vary from 0.44 to 1.94 LSB over the codes (the vhi divider's source
* resistance against the code-dependent ladder current), so an 8-code step may
* differ from 8 mean LSB by up to 30%.
let lsb_q = (q32 - q48)/16
let sane = (lsb gt 3m) and (lsb lt 7m) and (abs(lsb_q/lsb - 1) lt 0.3)
let sane = sane and (abs((i48 - i40)/(8*lsb) - 1) lt 0.3) and (abs((q40 - q48)/(8*lsb) - 1) lt 0.3)
let sane = sane and (abs(q32 - i32) lt band) and (minimum(s) gt 0)
if sane
  print settle_ns
end
let lsb_mv = 1e3 * lsb
print lsb_mv
let tap_mid_v = i32
print tap_mid_v
.endc
.end
