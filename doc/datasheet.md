# nuthatch-lo datasheet

nuthatch-lo is a self-calibrating quadrature LO for a 5 GHz direct-conversion WLAN receiver on
IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. Two complementary cross-coupled LC
VCOs are locked in quadrature by parallel coupling pairs, and series MOS varactors in the four
coupling paths set the I/Q phase. At every rise of `en` a SAR search over a 6-bit trim code
moves the I-side and Q-side coupling varactors in opposite directions through a 65-tap rppd
resistor-string DAC, until a passive quadrature phase detector on the mixer-gate nodes reads
zero. The IP then raises `cal_done`. Because the detector sits on the mixer gates, the buffers'
mismatch is inside the loop.

```
 vtune_p/n, band[1:0]
        |                                   lo_i_p/n --> I mixer quad
  +-----v------+      +-----------+             |
  | qvco_core  |=====>| lo_buffer |--------+----+
  |  I and Q   |=====>|  I and Q  |-----+  |    lo_q_p/n --> Q mixer quad
  +--^----^----+      +-----------+     |  |
 tank_coil x2  trim_i, trim_q        +--v--v----------+
        |        ^                   | phase_detector |  two quads, 5 ns RC
  +-----v----+   |                   +-------+--------+
  | bias_gen |   +--- trim_dac <-- code[5:0]  | det_p/n
  +----+-----+           ^                +--v---------+
       | bias_ok         |                | comparator |<-- strobe
   en, clk -------> sar_cal (RTL) <-------+------------+
                        +--> cal_done
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | single supply |
| en | input | CMOS | high enables the IP and starts a calibration; low resets the logic at once, returns the code to 32 and clears `cal_done`. A low pulse shorter than about 100 ns restarts only the calibration, and the analog blocks stay on |
| clk | input | 50 MHz CMOS | calibration clock; it must run from each rise of en until `cal_done`, and may stop after |
| vtune_p, vtune_n | input | 0.3 to 0.9 V each, common mode 0.6 V | differential frequency control from -0.6 to +0.6 V; the frequency rises with vtune_p - vtune_n |
| band1, band0 | input | CMOS | coarse band; band 0 is the highest |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | at least 0.5 V peak differential | into the gates of a Gilbert switching quad (four 20/0.13 um sg13_lv NMOS each); Q lags I by 90 degrees |
| cal_done | output | CMOS | high once the trim code is final |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -20 to 85 C |
| Output band | U-NII, 5.15 to 5.825 GHz |
| Calibration clock | 50 MHz |
| Load | one Gilbert switching quad per LO pair |

Calibration runs once per rise of en, at the frequency set then. A change of band or vtune after
`cal_done` is not tracked: the trim is repeated by a short en low pulse. The sign-off corners are
tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C), ss_hot (ss, 1.14 V, 85 C) and ff_hot (ff, 1.26 V,
85 C), with a fixed-seed mismatch run of ten samples at tt. Every bench that judges phase,
amplitude or calibration prints the frequency it measured and gives no figure outside the band.

## Calibration

At enable the logic waits for `bias_ok`, releases its reset through two flops, holds code 32 for
three cycles while the QVCO starts, then takes six SAR steps of two cycles each. Each step sets
its trial code on a falling clock edge, strobes the comparator on the rising edge 30 ns later and
registers the decision on the next falling edge. `cal_done` follows about 345 to 365 ns after en.

Each decision waits 30 ns from the code step to the strobe. The time constants that the calmodel
bench fits to the transistor record (CI run of commit a0bc6d2, extracted core) set how much of a
step is left then:

| Corner | DAC lag tau_dac | Phase lag tau_phase | Detector lag tau_det | Detector gain |
|---|---|---|---|---|
| tt | 0.54 ns | 1.88 ns | 2.42 ns | 6.53 mV/deg |
| ss_cold | 0.64 ns | 2.15 ns | 2.79 ns | 5.43 mV/deg |
| ss_hot | 0.65 ns | 2.19 ns | 2.84 ns | 4.83 mV/deg |
| ff_hot | 0.45 ns | 1.75 ns | 2.20 ns | 6.70 mV/deg |

The detector gain here is the model's fit over nine codes of the calmodel run; the trim bench's
settled gain between codes 0 and 63 (detector_gain) is 5.06 to 6.68 mV/deg in the same run. The
fitted DAC lag is the main pole only. The DAC outputs also have a slow tail into the oscillating
core: dac_settling, the time to a quarter LSB, is 6.6 to 10.5 ns, against the 1 ns that the plan
assumed, and stays in `signoff/pending`. What matters for the decision is the detector at the
strobe, 30 ns after the SAR's first 16-code move: it lies within 0.109 code of its settled value
at every corner (detector_settling, ss_hot), about 0.04 degree at the steepest step. That is the
settling line of the residual budget below.

| Contribution to the residual phase | Plan | Measured (same CI run) |
|---|---|---|
| Final code within one local step | 0.40 deg | up to one local step below the detector's zero, 0.389 deg at tt (trim_step_mid) |
| Comparator input offset, 1.5 mV at 3 sigma, over the detector gain | 0.30 deg | 0.31 deg at the lowest fitted gain, 4.83 mV/deg at ss_hot; the ten samples' trip points lie within ±1.94 mV, 0.30 deg at their fitted gain of 6.5 mV/deg |
| Detector offset from quad mismatch and self-mixing, 3 sigma | 0.40 deg | not measured apart; inside the mismatch samples below |
| Settling and noise at the decision | 0.10 deg | 0.04 deg (detector_settling 0.108 code) |
| Skew between the detector taps and the mixer gates | 0.10 deg | not measured apart |

The search keeps a trial bit while the comparator reads the phase below 90 degrees, so it ends on
the highest code whose phase lies below the detector's zero, up to one whole local step away.
The whole of it is measured as the residual phase, starting from the benches' 24 fF on i_p:
0.40 degree at the worst corner and 0.31 degree over the ten mismatch samples (calmodel), 0.31
degree after the chain's first calibration. The plan's column sums to 1.3 degree, inside the
1.5 degree row. The 0.7 degree stretch row over mismatch is shown for the ten samples of the CI
run alone. With the whole-step floor and the comparator's and the detector's offsets, other
samples can miss it.

## Calibration model

The residual phase error after calibration is judged on a Verilog-A model (`model/calmodel.va`,
compiled by OpenVAF), because the whole-chain transient at four corners and ten mismatch samples
is too long for CI. The model holds these equations, all in continuous time:

- trim DAC: trim_i = dac_v0 + dac_lsb * code and trim_q = dac_v0 + dac_lsb * (64 - code), each
  through a lag of tau_dac;
- QVCO: phase = 90 + ph0 + ph1 x + ... + ph5 x^5 with x = trim_i - trim_q, through a lag of
  tau_phase;
- start-up: bias state with tau_bias and `bias_ok` above 70% of it, and an envelope
  d(amp)/dt = (amp + amp_seed) / tau_grow * (1 - (amp / amp_final)^2) once the bias is up;
- detector: det = det_offset + det_gain * (amp / amp_final) * (phase - 90), through a lag of
  tau_det;
- comparator: a tanh of det + cmp_offset, latched on the rise of strobe as the SR latch does.

The calmodel bench (`benches/calmodel.py`) fits these parameters at each corner and mismatch
sample from short transistor runs of the same corner and sample, with the extracted core and
the other blocks as schematics:

- a 111 ns run of bias_gen, trim_dac, qvco_core with its coils and wire loads, the buffers, the
  detector and the comparator as its load, with the chain's 24 fF skew on one tank node, at
  nine codes in band 2. Codes 0, 16, 24, 32, 40, 48 and 63 fit the DAC, the phase polynomial
  and the detector, and codes 20 and 52 are held out. The detector's settled level at each code and the two poles
  of its step response come from one least-squares fit of the whole detector record, so the
  model settles as the transistors do;
- the comparator's trip point, found by a bisection of 14 steps on a DC input through the rppd
  and cap_cmim network of the comparator bench, within one run so that the sample's mismatch
  holds.

It then runs the model with the real `sar_cal` through d_cosim and prints residual_deg (after
calibration), error_before_deg (at code 32), and model_error_deg, the largest difference between
the model's settled phase and the transistors' at the two held-out codes.

## Logic

`rtl/sar_cal.sv` holds the reset synchroniser, the start-up wait, the SAR, the strobe and the
one-hot decoding of the string DAC's selects. It is verified by:

- sar_bench (`tests/logic/sar_bench_tb.sv`), a self-checking Icarus testbench around a stand-in
  of the loop whose comparator answers from an S-shaped phase-against-code curve with an offset:
  every final code from 0 to 63, both signs of offset, en low pulses of 2, 5 and 15 ns at eight
  points of three steps, `bias_ok` falling at five points and the clock stopped at sixteen;
- the reset test (`tests/logic/sar_reset_tb.sv`, in `make test`);
- sar_flow (`benches/sar_flow.sh`), the kit's stock OpenROAD flow at 50 MHz with a 5% derate on
  cell and net delays, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty on
  the flow's extracted parasitics. The flow's own LVS is left out because it fails as installed.

In the CI run of commit a64370b the routed block holds 244 cells (35 flip-flops) in 3527 um2 of
cell area, on a die of 14,696 um2, and the flow's power report gives 0.19 mW at its default
activity. The worst setup slack (3.58 ns) lies on the strobe output at the slow corner, the worst
hold slack (0.125 ns) between two registers of the start-up counter at the fast corner. Two
limits of this timing are known. One SPEF, extracted by the flow at nominal RC, serves both
corners. The gating of clk by `deciding` into strobe is covered only by the output delay of
strobe, not by a clock-gating check.

## Results

Every row of the specification, and the project's own rows, from the CI run of commit a0bc6d2
(`.ci/run` on a clean clone, `signoff run` on both configurations). "Worst" is the worst value
over the corners (and the ten mismatch samples where the row has them), and "Corner" is where it
lies. The source says what was simulated: the extracted layout of the drawn core with the other
blocks as schematics (every block as transistors, with estimated loads on the wires between
blocks), the schematic alone where the bench holds no part of the core, the calibration model
fitted to the extracted core at that corner and sample, or the RTL. The signoff command's status
reads "on the schematic" wherever a bench also holds schematic blocks. The status column is the signoff command's
own. The table was printed by `python3 doc/plot_datasheet.py --rows` from that run's
`spec/table.md` files and pasted here. The CI runs of commits dc2898f and 6fc84e9, which differ
from a0bc6d2 in documents and the pending list only, printed the same table.

The chain, recalibration and calmodel benches add 24 fF from i_p to ground, so that the loop has
an error of several degrees to correct. The whole-IP rows before and after calibration, the
recalibration rows and the model rows are all measured with that skew, and "I/Q phase error
before calibration" (5.157 degrees whole IP, 5.181 model) is the error with that skew, not the
IP's own. The IP's own error before trim is the trim bench's mid-code row, "I/Q phase error at
the mid code, before trim", at code 32 with no skew added: 0.006 degree at tt, -0.24 to +0.10
degree over the four corners and -0.61 to +1.18 degree over the ten mismatch samples (trim bench
logs of the CI run of commit 6fc84e9, which printed this table). The chain bench feeds both mixer
quads from the IP's supply, so "Supply power with calibration running" includes their bias
current.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Whole IP with the SAR co-simulated: I/Q phase error after calibration | at most 1.5 deg | 0.12001 deg | tt | extracted layout, other blocks schematic | met on the schematic |
| Whole IP with the SAR co-simulated: I/Q phase error after calibration, every corner | at most 1.5 deg | 0.30506 deg | ss_cold | extracted layout, other blocks schematic | met on the schematic |
| Whole IP: I/Q phase error before calibration (reported) | reported | 5.157 deg | tt | extracted layout, other blocks schematic | measured on the schematic (stretch) |
| Enable to the calibration-done flag | at most 500 ns | 365.24 ns | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Supply power with calibration running | at most 30 mW | 24.195 mW | tt | extracted layout, other blocks schematic | met on the schematic |
| Residual I/Q phase error after calibration (model) | at most 1.5 deg | 0.39631 deg | ss_hot | model, fitted to the extracted core | met on the schematic |
| Residual I/Q phase error after calibration over a fixed-seed mismatch run (model) | at most 1.5 deg | 0.30903 deg | tt sample 5 | model, fitted to the extracted core | met on the schematic |
| Residual I/Q phase error after calibration, stretch goal (model) | at most 0.7 deg | 0.39631 deg | ss_hot | model, fitted to the extracted core | met on the schematic (stretch) |
| Residual I/Q phase error over the mismatch run, stretch goal (model) | at most 0.7 deg | 0.30903 deg | tt sample 5 | model, fitted to the extracted core | met on the schematic (stretch) |
| I/Q phase error before calibration (model, reported) | reported | 5.1807 deg | tt | model, fitted to the extracted core | measured on the schematic (stretch) |
| Model phase-versus-code curve against the transistors, largest difference | at most 1 deg | 0.043135 deg | tt | model, fitted to the extracted core | met on the schematic |
| Stock OpenROAD flow: DRC and antenna violations after routing | at most 0 | 0 | slow and fast Liberty | RTL (stock flow) | met |
| Worst setup slack over the slow and fast corners | at least 0 ns | 3.5839 ns | slow and fast Liberty | RTL (stock flow) | met |
| Worst hold slack over the slow and fast corners | at least 0 ns | 0.1251 ns | slow and fast Liberty | RTL (stock flow) | met |
| On-chip variation derate applied in the timing of both corners | at least 5 % | 5 % | slow and fast Liberty | RTL (stock flow) | met |
| Self-checking SAR testbench around the behavioural model: failed checks | at most 0 | 0 | none (logic) | RTL (Icarus) | met |
| Self-checking SAR testbench: cases checked | at least 64 | 173 | none (logic) | RTL (Icarus) | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | none (logic) | RTL (Icarus) | met |
| I/Q amplitude imbalance at the mixer gates, worst over the trim codes | at most 0.5 dB | 0.21576 dB | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| I/Q amplitude imbalance over a fixed-seed mismatch run | at most 0.5 dB | 0.12557 dB | tt sample 5 | extracted layout, other blocks schematic | met on the schematic |
| Enable to 90% of the final LO amplitude, worst of I and Q | at most 50 ns | 40.586 ns | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Self-biased reference reaches 90% of its final current, from enable and from a slow supply ramp | at most 50 ns | 13.352 ns | ss_hot | schematic | met on the schematic |
| Lower I/Q phase difference reached by the trim code (the smaller of codes 0 and 63) | at most 84 deg | 81.169 deg | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Upper I/Q phase difference reached by the trim code (the larger of codes 0 and 63) | at least 96 deg | 97.849 deg | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| I/Q phase error at the mid code, before trim (reported) | reported | 0.006196 deg | tt | extracted layout, other blocks schematic | measured on the schematic (stretch) |
| Lower end of the contiguous range covered by the four bands over the control range | at most 5.15 GHz | 4.8509 GHz | ff_hot | extracted layout, other blocks schematic | met on the schematic |
| Upper end of the contiguous range covered by the four bands over the control range | at least 5.85 GHz | 5.9834 GHz | ss_cold | extracted layout, other blocks schematic | met on the schematic |
| Lower end of the tuning range, stretch goal | at most 5 GHz | 4.8509 GHz | ff_hot | extracted layout, other blocks schematic | met on the schematic (stretch) |
| Upper end of the tuning range, stretch goal | at least 6 GHz | 5.9834 GHz | ss_cold | extracted layout, other blocks schematic | missed on the schematic (stretch) |
| I/Q phase error after a recalibration by a 20 ns en low pulse, the channel moved from the upper to the lower half of the band | at most 1.5 deg | 0.20948 deg | tt | extracted layout, other blocks schematic | met on the schematic |
| Smallest LO amplitude at the mixer gates from the fall of the en pulse to 20 ns after its rise | at least 0.5 V | 0.76018 V | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Detector at the strobe, 30 ns after a 16-code move, against its settled value, in codes | at most 0.25 codes | 0.10834 codes | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Settled detector output per degree between codes 0 and 63, the gain the residual budget assumes | at least 5 mV/deg | 5.0551 mV/deg | ss_hot | extracted layout, other blocks schematic | met on the schematic |
| Largest phase step between codes 31, 32 and 33 | at most 0.4 deg | 0.38872 deg | tt | extracted layout, other blocks schematic | met on the schematic |
| 1 when the phase rises with the code over codes 0, 16, 31, 32, 33, 48 and 63 | at least 1 | 1 | tt | extracted layout, other blocks schematic | met on the schematic |
| Largest step of trim_i or trim_q between neighbouring codes | at most 1.25 LSB | 1.1609 LSB | ff_hot | schematic | met on the schematic |
| Least overdrive of a selection switch at the top of the window, the lower end having more | at least 0.2 V | 0.3257 V | ss_cold | schematic | met on the schematic |
| Smallest step of trim_i or trim_q between neighbouring codes | at least 0.75 LSB | 0.89685 LSB | ff_hot | schematic | met on the schematic |
| Code step 32 to 48 or 48 to 40 to a quarter LSB at the DAC outputs, into the oscillating core | at most 1 ns | 10.45 ns | ff_hot | extracted layout, other blocks schematic | missed on the schematic |
| 1 when each of five strobes resolves a 1 mV input of alternating sign | at least 1 | 1 | tt | schematic | met on the schematic |
| Largest time from the strobe's rise to the decision at mid supply | at most 10 ns | 0.6708 ns | ss_cold | schematic | met on the schematic |
| Smaller of the two excursions of the I/Q phase from 90 degrees with the trim inputs at the end-code voltages of trim_dac through its output resistance; extracted core with its coils, bias_gen and the buffers as its load | at least 6 deg | 9.484 deg | ss_hot | extracted layout | met |
| I/Q error of the extracted core at code 32, no skew on any node | at most 0.5 deg | 0.20536 deg | ss_hot | extracted layout | met |

Rows missed and still open, with their reasons, are in `signoff/pending`: dac_settling (6.6 to
10.5 ns, 10.45 at ff_hot). trim_step_mid is met, 0.389 degree at tt, but hand runs of the same
deck at a 2.5 ps step and with the trapezoidal method give 0.395 and 0.400 degree, so its margin
lies within the spread of the integration (`signoff/pending`, trim_step_mid_margin; design note
"Trim bench at a 5 ps gear step: a beat in the detector and the LO read 0.6% low"). The 0.7
degree stretch rows of the residual are met at the four corners (0.40 degree at ss_hot) and on
the ten samples of the mismatch run (0.31 degree, sample 5 at tt). Other samples can miss the
0.7 degree row (section "Calibration"). The 6 GHz stretch row of the tuning range is missed at
ss_cold (5.98 GHz). Stretch rows gate nothing.
The run took 51.6 minutes on 8 cores (`doc/cpu_time.rst`).

## Supply current

Current of each block at tt (1.2 V, 27 C), averaged from 70 to 110 ns of a transient after
enable, with the LO running at code 32 in band 2 (5.33 GHz) and the comparator idle, as after
`cal_done` (the supply bench, the command of `make supply`, on commit b95c1b7, whose circuit is
that of the CI run; each block fed by its own source). The plan's budget is that of the
architecture's power budget.

| Block | Current | Power at 1.2 V | Budget |
|---|---|---|---|
| qvco_core | 7.67 mA | 9.21 mW | 6.0 mA, 7.2 mW |
| lo_buffer, I and Q | 5.02 + 5.03 mA | 12.06 mW | 11.0 mA, 13.2 mW |
| bias_gen | 0.51 mA | 0.61 mW | |
| comparator, idle | 0.12 mA | 0.14 mW | |
| trim_dac | 0.13 mA | 0.16 mW | |
| bias_gen, comparator and trim_dac together | 0.75 mA | 0.90 mW | 1.05 mA, 1.3 mW |
| sar_cal (RTL, the flow's estimate) | | 0.19 mW | 0.2 mW |
| Total | 18.47 mA | 22.4 mW | 18.1 mA, 21.9 mW |

The core draws 1.7 mA more than its budget and the buffers 1.0 mA less; the total is 0.4 mA
over. The chain's power row, 24.2 mW at tt, is the average from enable to `cal_done` of the
bench's supply, which also feeds the two mixer quads, so it is not a figure of the IP alone.

## Image rejection

A receiver that mixes down with this LO rejects its image by
IRR = 10 log10((1 + 2g cos(phi) + g^2) / (1 - 2g cos(phi) + g^2)), with phi the I/Q phase error
and g the amplitude ratio of the two LO pairs. The table takes at each corner the largest phase
error after calibration (the chain's first calibration, the recalibration and the model's
residual, each starting from the benches' 24 fF on i_p) and the amplitude imbalance of the
trim bench, from the CI run of commit a0bc6d2, and
was printed by `python3 doc/plot_datasheet.py --image-rejection` from that run's values. The
mixers' own mismatch is not included.

| Corner | Phase error (deg) | Amplitude imbalance (dB) | Image rejection (dB) |
|---|---|---|---|
| tt | 0.209 (recal_phase) | 0.090 | 45.2 |
| ss_cold | 0.305 (main_corners) | 0.145 | 41.2 |
| ss_hot | 0.396 (residual_phase) | 0.216 | 37.8 |
| ff_hot | 0.395 (residual_phase) | 0.072 | 45.4 |
| tt, ten mismatch samples | 0.309 (residual_phase_mismatch) | 0.126 | 42.3 |

## Curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet-plots`) from the records of
the CI run of commit a0bc6d2 (tuning, start-up, calibration, model) and of `make trim-sweep` on
commit 7b27863, whose circuit is that of the CI run (phase against code); the script simulates
nothing.

![Tuning at the control ends](plots/tuning.png)

The tune bench measures each band at the two ends of the control range only, so each band is
drawn as a straight line between its two points.

![Phase against the trim code](plots/trim_sweep.png)

`make trim-sweep`, all 64 codes in band 2 (5.32 to 5.34 GHz) at the four corners, on commit
7b27863 with the extracted core and the graded string (`doc/recorded_runs.md`): monotonic
everywhere; the largest step over the codes the calibration reaches (12 to 52) is 0.399 degree
at tt, within the 0.4 degree step limit, and 0.404 over all 64 codes (tt, codes 56 to 57).

![Start-up envelope](plots/startup.png)

![Calibration trace](plots/calibration.png)

![Model against transistors](plots/model.png)

![Drawn core](qvco_core_layout.png)

The drawn QVCO core (133.0 by 221.2 um), rendered by `make layout-picture`.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The only noise
figure used here is the tank's input-referred noise current density, the mean over 5.4 to
5.6 GHz of a .noise run at the enabled operating point (band 2, code 32): 22.9 pA per root hertz
at tt and 22.7 to 25.7 over the four corners (startup bench logs of the CI run of commit
6fc84e9). The startup bench prints it as noise_density_pa in every run and sizes its seeded noise
current from it. Phase noise is not specified and not estimated.
