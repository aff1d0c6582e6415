comparator decision and delay at +-1 mV about 0.3 V

.param vcm=0.3 vstep=0.5m tfirst=150n period=40n
.csparam vdd={vdd} tfirst={tfirst} period={period}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en bias_ok nb_core nb_buf pb_load pb_pre vcpl vbuf vdet bias_gen
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.1

* INPUTS, +1 MV AND -1 MV IN TURN, 25 NS BEFORE EACH STROBE
vp inp_src 0 pwl(0 {vcm+vstep} {tfirst+period-25n} {vcm+vstep} {tfirst+period-24.9n} {vcm-vstep}
+ {tfirst+2*period-25n} {vcm-vstep} {tfirst+2*period-24.9n} {vcm+vstep}
+ {tfirst+3*period-25n} {vcm+vstep} {tfirst+3*period-24.9n} {vcm-vstep}
+ {tfirst+4*period-25n} {vcm-vstep} {tfirst+4*period-24.9n} {vcm+vstep})
vn inn_src 0 pwl(0 {vcm-vstep} {tfirst+period-25n} {vcm-vstep} {tfirst+period-24.9n} {vcm+vstep}
+ {tfirst+2*period-25n} {vcm+vstep} {tfirst+2*period-24.9n} {vcm-vstep}
+ {tfirst+3*period-25n} {vcm-vstep} {tfirst+3*period-24.9n} {vcm+vstep}
+ {tfirst+4*period-25n} {vcm+vstep} {tfirst+4*period-24.9n} {vcm-vstep})
xrp inp_src inp 0 rppd w=0.5e-6 l=3.5e-6 m=1 b=0
xcp inp 0 cap_cmim w=26e-6 l=26e-6 m=1
xrn inn_src inn 0 rppd w=0.5e-6 l=3.5e-6 m=1 b=0
xcn inn 0 cap_cmim w=26e-6 l=26e-6 m=1

* STROBE THROUGH A KIT-CELL DRIVER
vst st_src 0 pulse(0 {vdd} {tfirst} 100p 100p 10n {period})
rst st_src st_in 100
xst strobe st_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND ITS LOAD
xcmp vdd 0 inp inn strobe dec pb_pre comparator
xload dec_load dec vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(strobe) v(dec)
tran 0.05n 360n 0 0.2n

* DECISIONS
* Each decision is sampled just before the next strobe, so the SR latch must
* hold it through the reset phase.
let half = 0.5*vdd
let resolves = 1
let expect = 1
let k = 0
while k lt 5
  let tsample = tfirst + k*period + period - 1n
  meas tran dsample find v(dec) at=tsample
  let got = dsample gt half
  if got ne expect
    let resolves = 0
  end
  let expect = 1 - expect
  let k = k + 1
end

* DELAY
* Measured only when every decision is right: a comparator that does not
* toggle has no crossing to time, and prints resolves = 0 alone.
if resolves
  let delay = 0
  let k = 1
  while k lt 5
    let tstart = tfirst + k*period
    let tstop = tstart + period - 1n
    meas tran tstrobe when v(strobe)=half rise=1 from=tstart
    meas tran tdec when v(dec)=half cross=1 from=tstart to=tstop
    let d = tdec - tstrobe
    let delay = (d gt delay) * d + (d le delay) * delay
    let k = k + 1
  end
  let delay_ns = 1e9 * delay
  print delay_ns
end
print resolves
.endc
.end
