calmodel sar: the Verilog-A calibration model searched by sar_cal
* calmodel.param is read from the folder the deck runs in. $ROOT is either
* written into a copy of the deck or taken from the environment, which
* ngspice reads in .include and pre_ lines only.

.include calmodel.param
.include $ROOT/build/model/sar_cal_card.spice

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* CALIBRATION MODEL
ncal en code5 code4 code3 code2 code1 code0 bias_ok trim_i trim_q phase amp det cmp calmodel_card
.model calmodel_card calmodel vdd={vdd} tau_bias={tau_bias}
+ dac_v0={dac_v0} dac_lsb={dac_lsb} tau_dac={tau_dac}
+ ph0={ph0} ph1={ph1} ph2={ph2} ph3={ph3} ph4={ph4} ph5={ph5} tau_phase={tau_phase}
+ amp_final={amp_final} amp_seed={amp_seed} tau_grow={tau_grow} tau_off={tau_off}
+ det_offset={det_offset} det_gain={det_gain} tau_det={tau_det}
+ cmp_offset={cmp_offset} cmp_res={cmp_res}

* LOGIC
ain [clk en bias_ok] [clk_d en_d bias_ok_d] sar_cal_adc
.model sar_cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [clk_d en_d bias_ok_d dec_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d
+ seg7_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ strobe_d cal_done_d] sar_cal_model

aout [code5_d code4_d code3_d code2_d code1_d code0_d cal_done_d]
+ [code5 code4 code3 code2 code1 code0 cal_done] sar_cal_dac
.model sar_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* COMPARATOR LATCH
* The decision is taken on the rising edge of strobe and held until the
* next strobe, as the SR latch behind the transistor comparator holds it.
acmp [cmp] [cmp_d] sar_cal_adc
alatch cmp_d strobe_d NULL NULL dec_d dec_n_d decision_dff
.model decision_dff d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p

.options reltol=1e-4

.control
set num_threads=1
pre_osdi $ROOT/build/model/calmodel.osdi

* d_cosim allows one analysis a run: no operating point before the transient
save v(vdd) v(en) v(phase) v(det) v(amp) v(cal_done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 500n 0 50p

let half = v(vdd)[0]/2
let last = length(time) - 1
if v(cal_done)[last] < half
  echo "error: cal_done never rose"
  quit 1
end

meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran phase_before find v(phase) at=115n
let code = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let residual_deg = abs(v(phase)[last] - 90)
let error_before_deg = abs(phase_before - 90)
let final_code = floor(code[last] + 0.5)
let done_ns = (t_done - t_en)*1e9
echo "residual_deg = $&residual_deg"
echo "error_before_deg = $&error_before_deg"
echo "final_code = $&final_code"
echo "done_ns = $&done_ns"

* TRACE
linearize code v(phase) v(det) v(amp) v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata calmodel_trace.txt code v(phase) v(det) v(amp) v(cal_done)
quit 0
.endc
.end
