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
sample from short transistor runs of the same corner and sample, all on the schematics:

- a 150 ns run of bias_gen, trim_dac, qvco_core with its coils and wire loads, the buffers, the
  detector and the comparator as its load, with the chain's 12 fF skew on one tank node, at
  eleven codes in band 2. Eight codes fit the DAC, the phase polynomial and the detector, and
  codes 20, 36 and 52 are held out. The detector's settled level at each code and the two poles
  of its step response come from one least-squares fit of the whole detector record, so the
  model settles as the transistors do;
- the comparator's trip point, found by a bisection of 14 steps on a DC input through the rppd
  and cap_cmim network of the comparator bench, within one run so that the sample's mismatch
  holds.

It then runs the model with the real `sar_cal` through d_cosim and prints residual_deg (after
calibration), error_before_deg (at code 32), and model_error_deg, the largest difference between
the model's settled phase and the transistors' at the three held-out codes.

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

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The only noise
figure used here is the tank's input-referred noise current density, about 20 pA per root hertz
at 5.5 GHz at tt, an estimate from a .noise run at the enabled operating point (startup bench),
which sizes the seeded noise current that starts the oscillation. Phase noise is not specified
and not estimated.
