trim_dac alone: 64-code sweep, steps, end voltages and output resistance

.csparam supply={vdd}

* SUPPLY
vsup vdd 0 {vdd}

* SELECT DRIVERS
* The selects are driven as in sar_cal_cosim: inverters fed with the
* complement, inv_4 on a segment line and inv_2 on a fine line.
vseg7 seg7_n 0 {vdd}
vseg6 seg6_n 0 {vdd}
vseg5 seg5_n 0 {vdd}
vseg4 seg4_n 0 {vdd}
vseg3 seg3_n 0 {vdd}
vseg2 seg2_n 0 {vdd}
vseg1 seg1_n 0 {vdd}
vseg0 seg0_n 0 {vdd}
vfine7 fine7_n 0 {vdd}
vfine6 fine6_n 0 {vdd}
vfine5 fine5_n 0 {vdd}
vfine4 fine4_n 0 {vdd}
vfine3 fine3_n 0 {vdd}
vfine2 fine2_n 0 {vdd}
vfine1 fine1_n 0 {vdd}
vfine0 fine0_n 0 {vdd}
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

* DEVICE UNDER TEST
xdac vdd 0 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 trim_i trim_q trim_dac

* TEST CURRENTS
ii 0 trim_i dc 0 ac 0
iq 0 trim_q dc 0 ac 0

* SWITCH REPLICAS
* One segment and one fine switch, gate at the select's high level, source and
* drain at an end tap of the window, for the threshold at that tap. The switches
* of the DAC are bus instances, which ngspice's @ syntax can't name.
vrep tap_rep 0 0
xrep_seg tap_rep vdd tap_rep 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xrep_fine tap_rep vdd tap_rep 0 sg13_lv_nmos w=24u l=0.13u ng=1 m=1



.control
set num_threads=1

* Results go to the constant plot, which every op and ac plot can see.
setplot const
let vi = vector(64)
let vq = vector(64)
let rout_max_ohm = 0
let rout_dc_max_ohm = 0

* CODE SWEEP
let code = 0
while code lt 64
  let s = floor(code/8)
  let f = code - 8*s
  let j = 0
  while j lt 8
    let vs = (j ne s)*supply
    let vf = (j ne f)*supply
    alter vseg$&j dc = $&vs
    alter vfine$&j dc = $&vf
    let j = j + 1
  end
  op
  let vi[code] = v(trim_i)
  let vq[code] = v(trim_q)

  * OUTPUT RESISTANCE
  * At 100 MHz, where the cap_cmim pair holds vhi and vlo as it does
  * through a code step. The 1 kHz figure adds the supply divider.
  if (code eq 0) or (code eq 32) or (code eq 63)
    alter ii ac = 1
    alter iq ac = 0
    ac lin 1 100meg 100meg
    let z = mag(v(trim_i))
    let rout_max_ohm = rout_max_ohm + (z gt rout_max_ohm)*(z - rout_max_ohm)
    ac lin 1 1k 1k
    let z = mag(v(trim_i))
    let rout_dc_max_ohm = rout_dc_max_ohm + (z gt rout_dc_max_ohm)*(z - rout_dc_max_ohm)
    alter ii ac = 0
    alter iq ac = 1
    ac lin 1 100meg 100meg
    let z = mag(v(trim_q))
    let rout_max_ohm = rout_max_ohm + (z gt rout_max_ohm)*(z - rout_max_ohm)
    ac lin 1 1k 1k
    let z = mag(v(trim_q))
    let rout_dc_max_ohm = rout_dc_max_ohm + (z gt rout_dc_max_ohm)*(z - rout_dc_max_ohm)
    alter iq ac = 0
  end
  let code = code + 1
end

* STEPS IN LSB OF EACH OUTPUT
* trim_q falls as the code rises, so its steps are taken downwards.
let lsb_i = (vi[63] - vi[0])/63
let lsb_q = (vq[0] - vq[63])/63
let step_i = (vi[1,63] - vi[0,62])/lsb_i
let step_q = (vq[0,62] - vq[1,63])/lsb_q
let step_max_lsb = maximum(step_i)
let step_max_lsb = step_max_lsb + (maximum(step_q) gt step_max_lsb)*(maximum(step_q) - step_max_lsb)
let step_min_lsb = minimum(step_i)
let step_min_lsb = step_min_lsb + (minimum(step_q) lt step_min_lsb)*(minimum(step_q) - step_min_lsb)
print step_max_lsb step_min_lsb

* END AND MIDDLE CODES
let v_code0_i = vi[0]
let v_code0_q = vq[0]
let v_code32_i = vi[32]
let v_code32_q = vq[32]
let v_code63_i = vi[63]
let v_code63_q = vq[63]
let lsb_mv = 1e3*lsb_i
print v_code0_i v_code0_q v_code32_i v_code32_q v_code63_i v_code63_q lsb_mv
print rout_max_ohm rout_dc_max_ohm

* SWITCH OVERDRIVE AT BOTH ENDS OF THE WINDOW
setplot const
let window_low_v = vi[0]
let window_high_v = vq[0]
let vtap = window_low_v
alter vrep dc = $&vtap
op
setplot const
let vth = @n.xrep_seg.nsg13_lv_nmos[vth]
let overdrive_low_v = supply - window_low_v - vth
let vth = @n.xrep_fine.nsg13_lv_nmos[vth]
let overdrive_low_v = overdrive_low_v + (supply - window_low_v - vth lt overdrive_low_v)*(supply - window_low_v - vth - overdrive_low_v)
let vtap = window_high_v
alter vrep dc = $&vtap
op
setplot const
let vth = @n.xrep_seg.nsg13_lv_nmos[vth]
let overdrive_high_v = supply - window_high_v - vth
let vth = @n.xrep_fine.nsg13_lv_nmos[vth]
let overdrive_high_v = overdrive_high_v + (supply - window_high_v - vth lt overdrive_high_v)*(supply - window_high_v - vth - overdrive_high_v)
print window_low_v window_high_v overdrive_low_v overdrive_high_v
.endc
.end
