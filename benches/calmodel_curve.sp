calmodel curve: settled phase of the Verilog-A calibration model at every trim code
* calmodel.param is read from the folder the deck runs in. $ROOT is either
* written into a copy of the deck or taken from the environment.

.include calmodel.param

* Each code is held for ten time constants of the DAC and phase lags in
* series, and read just before the next code.
.param hold={10*(tau_dac + tau_phase)}
.csparam hold={hold}

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* CODE COUNTER
* Bit k toggles every 2^k holds, so the code counts up from 0 to 63.
vcode0 code0 0 pulse(0 {vdd} {hold} 100p 100p {hold - 100p} {2*hold})
vcode1 code1 0 pulse(0 {vdd} {2*hold} 100p 100p {2*hold - 100p} {4*hold})
vcode2 code2 0 pulse(0 {vdd} {4*hold} 100p 100p {4*hold - 100p} {8*hold})
vcode3 code3 0 pulse(0 {vdd} {8*hold} 100p 100p {8*hold - 100p} {16*hold})
vcode4 code4 0 pulse(0 {vdd} {16*hold} 100p 100p {16*hold - 100p} {32*hold})
vcode5 code5 0 pulse(0 {vdd} {32*hold} 100p 100p {32*hold - 100p} {64*hold})

* CALIBRATION MODEL
ncal en code5 code4 code3 code2 code1 code0 bias_ok trim_i trim_q phase amp det cmp calmodel_card
.model calmodel_card calmodel vdd={vdd} tau_bias={tau_bias}
+ dac_v0={dac_v0} dac_lsb={dac_lsb} tau_dac={tau_dac}
+ ph0={ph0} ph1={ph1} ph2={ph2} ph3={ph3} ph4={ph4} ph5={ph5} tau_phase={tau_phase}
+ amp_final={amp_final} amp_seed={amp_seed} tau_grow={tau_grow} tau_off={tau_off}
+ det_offset={det_offset} det_gain={det_gain} tau_det={tau_det}
+ cmp_offset={cmp_offset} cmp_res={cmp_res}

.options reltol=1e-4

.control
set num_threads=1
pre_osdi $ROOT/build/model/calmodel.osdi

save v(phase)
let step = hold/20
let stop = 64*hold
tran $&step $&stop 0 $&step

* SETTLED PHASE
* The linearized record holds 20 points a code, so point 20*code + 19 lies
* a twentieth of a hold before the next edge.
linearize v(phase)
if length(v(phase)) < 20*64
  echo "error: transient ended early"
  quit 1
end
let phase_deg = vector(64)
let index = 0
while index < 64
  let phase_deg[index] = v(phase)[20*index + 19]
  let index = index + 1
end

set settled = $curplot
setplot new
let code = vector(64)
let phase_deg = {$settled}.phase_deg
setscale code
set wr_singlescale
wrdata calmodel_curve.txt phase_deg
quit 0
.endc
.end
