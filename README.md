# nuthatch-lo

nuthatch-lo is a self-calibrating quadrature LO for a 5 GHz direct-conversion WLAN receiver on
IHP SG13G2 (sg13_lv devices, one 1.2 V supply). Two complementary cross-coupled LC VCOs are locked
in quadrature by parallel coupling pairs, and series MOS varactors in the four coupling paths set
the I/Q phase. At enable a SAR search over a 6-bit trim code moves the I-side and Q-side coupling
varactors in opposite directions through a 65-tap rppd resistor-string DAC until a passive
quadrature phase detector on the mixer-gate nodes reads zero, and then raises `cal_done`.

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

## Results

All figures are from the schematic (every block as transistors, with estimated wire loads) in
the CI run of commit 222e3fa (`signoff run signoff/nuthatch_lo.toml` on a clean clone). The worst
corner is given; "tt, 10 samples" is the fixed-seed mismatch run. Nothing is drawn or extracted yet.
The run's verdict is `SIGNOFF OPEN`: every failing item stands in `signoff/pending`, and both planted
faults (the bias start-up branch removed, the code bus to trim_dac left open) were caught.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| tuning_low, contiguous range, low end | at most 5.15 GHz | 4.901 GHz | ss_cold | schematic |
| tuning_high, contiguous range, high end | at least 5.85 GHz | 6.260 GHz | ff_hot | schematic |
| trim_phase_low, smaller of codes 0 and 63 | at most 84 deg | 81.88 deg | ff_hot | schematic |
| trim_phase_high, larger of codes 0 and 63 | at least 96 deg | 97.37 deg | ff_hot | schematic |
| startup_time, enable to 90% of the LO | at most 50 ns | 26.3 ns | ss_cold | schematic |
| bias_startup, enable and supply ramp | at most 50 ns | 9.8 ns | tt | schematic |
| amp_imbalance, over the trim codes | at most 0.5 dB | 0.421 dB | ss_cold | schematic |
| amp_imbalance_mismatch | at most 0.5 dB | 0.350 dB | tt, 10 samples | schematic |
| main_typical, phase error after calibration | at most 1.5 deg | 0.333 deg | tt | schematic |
| main_corners, phase error after calibration | at most 1.5 deg | 0.333 deg | tt (0.225 ss_cold, 0.078 ff_hot) | schematic |
| phase_before_trim, with the 12 fF chain skew | reported | 4.47 deg | tt (4.42 ss_cold, 4.93 ff_hot) | schematic |
| cal_done_time, enable to cal_done | at most 500 ns | 345.2 ns | every corner | schematic |
| power, calibration running | at most 30 mW | 22.72 mW | tt | schematic |
| residual_phase, residual_phase_mismatch, model_agreement | | not built (calmodel) | | pending |
| logic rows (sar_bench, sar_flow) | | not built | | pending |

The project's own rows, in the same run:

| Row | Limit | Result | Corner |
|---|---|---|---|
| recal_phase, after vtune moved across band 0 and a 50 ns en low pulse | at most 1.5 deg | 0.289 deg | tt |
| recal_lo_amp, LO through the en pulse | at least 0.5 V | 0.764 V | tt |
| recal_phase_moved, old code after the vtune move | reported | 0.889 deg (0.156 before the move) | tt |
| comparator_resolves, 1 mV of either sign | at least 1 | 1 | every corner |
| comparator_delay, strobe to decision | at most 10 ns | 0.67 ns | ss_cold |

Other figures of the same run:

| Figure | Result | Corner |
|---|---|---|
| tuning range at tt | 4.89 to 6.28 GHz | tt |
| LO amplitude at the mixer gates, top of band 0 | 0.664 V peak differential | ss_cold |
| phase error at code 32 before trim, no skew | 0.024 deg (tt), up to 1.28 deg | tt, 10 samples |
| detector output per degree, 25 ns after a code step | 2.11 mV/deg (3.39 at tt) | ss_cold |
| largest phase step, codes 31 to 33 | 0.243 deg (0.283 in one sample) | ff_hot |
| bias_gen supply current | 517 uA | ss_cold |

Recorded runs outside CI (`signoff sim` on commit 4d1c37f, the same circuit): `make dac-step` gives
17.5 ns from a code step to a quarter LSB at ss_cold (pending, against a 1 ns budget); `make chain-ramp`, the whole
chain with en tied high through a 2 us supply ramp at tt, raises `bias_ok` at 1.05 V and ends
0.343 degree from quadrature with `cal_done` at full supply.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of rows and parts not met or not built yet,
each with its reason; CI prints it.

## Use

On a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

```
make main     # builds everything, runs the whole chain at tt: phase before and after, time to cal_done
make check    # unit tests, the logic's reset test, and `signoff run` on every configuration
```

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner. The recorded runs, outside CI
for their time, are `make trim-sweep` (all 64 codes at the four corners), `make chain-ramp` (the
whole chain through a 2 us supply ramp at the four corners) and `make crossings` (the shortest
bench of each block at the specification's crossings, `crossings/crossings.toml`). `make layout`
draws the QVCO core (`layout/qvco_core.tcl`, Magic) and `make layout-picture` renders
`doc/qvco_core_layout.png`. `.ci/run` installs the packages it needs (see `requirements.txt`) and
runs `make check` from a clean build.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |
| en | input | high enables the IP and starts a calibration; low resets the logic at once. A low pulse shorter than about 100 ns restarts only the calibration, and the analog blocks stay on |
| clk | input | 50 MHz calibration clock, running from each rise of en until `cal_done` |
| vtune_p, vtune_n | input | differential frequency control, -0.6 to +0.6 V about 0.6 V |
| band1, band0 | input | coarse band; band 0 is the highest |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | LO into the gates of a Gilbert switching quad; Q lags I by 90 degrees |
| cal_done | output | high once the trim code is final |

## Kit notes

- The kit's xschemrc and ngspice start-up file read `PDK`, which the Makefile sets to ihp-sg13g2.
- The kit's sg13_lv subcircuits compute the junction areas and perimeters (as, ad, ps, pd) from
  w and ng when they are not given, so the schematics leave them out. The same rule turns the
  as = 0 that Magic's extraction writes on every device but one of a shared source net into
  a second, default junction area; see `signoff/pending` (extracted_core_in_benches).
- There is no inductor model in the kit: `tank_coil` is the project's lumped model.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bias_gen, qvco_core, lo_buffer, phase_detector, comparator, trim_dac |
| `spice/` | the top level `nuthatch_lo`, the tank coil model, the core's schematic wire loads, the co-simulation wrapper of the logic |
| `layout/` | the Magic script of the QVCO core, the rppd marker step and the picture script |
| `crossings/` | the configuration of the crossing runs |
| `rtl/` | `sar_cal.sv`, the calibration logic |
| `benches/` | ngspice decks and their post scripts |
| `measurement/` | frequency, phase, amplitude and start-up extraction used by the post scripts |
| `signoff/` | the locked limits, the two configurations (nuthatch_lo of kind models, qvco_core of kind analog) and the pending list |
| `tests/` | measurement tests and their cases, the logic's reset test, planted faults |
| `doc/` | design review table, CPU time per bench, notes on design failures |
