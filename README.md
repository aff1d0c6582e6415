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

Figures are from the CI run of commit b86b388 (`.ci/run` on a clean clone, `signoff run` on both
configurations, 43.4 minutes). The worst of the four corners is given; "tt, 10 samples" is the fixed-seed
mismatch run. Every row of `signoff/nuthatch_lo.toml` is judged on the schematic (every block as
transistors, with estimated wire loads); the drawn core is judged in `signoff/qvco_core.toml` on
its extracted netlist. The verdicts are `SIGNOFF OPEN` for both: every failing item stands in
`signoff/pending`, and the three planted faults (bias start-up branch removed, a trim_dac select
tied high, a coupling drain on the wrong tank node in the layout) were caught.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| tuning_low, contiguous range, low end | at most 5.15 GHz | 4.905 GHz | ss_cold | schematic |
| tuning_high, contiguous range, high end | at least 5.85 GHz | 6.244 GHz | ff_hot | schematic |
| trim_phase_low, smaller of codes 0 and 63 | at most 84 deg | 76.37 deg | ss_hot | schematic |
| trim_phase_high, larger of codes 0 and 63 | at least 96 deg | 103.37 deg | ss_hot | schematic |
| startup_time, enable to 90% of the LO | at most 50 ns | 37.0 ns | ss_hot | schematic |
| bias_startup, enable and supply ramp | at most 50 ns | 13.4 ns | ss_hot | schematic |
| amp_imbalance, over the trim codes | at most 0.5 dB | 0.335 dB | ss_hot | schematic |
| amp_imbalance_mismatch | at most 0.5 dB | 0.147 dB | tt, 10 samples | schematic |
| main_typical, phase error after calibration | at most 1.5 deg | 0.389 deg | tt | schematic |
| main_corners, phase error after calibration | at most 1.5 deg | 0.908 deg | ss_cold | schematic |
| phase_before_trim, with the 12 fF chain skew | reported | 5.37 to 7.87 deg | ss_hot | schematic |
| cal_done_time, enable to cal_done | at most 500 ns | 365.2 ns | ss_hot | schematic |
| power, calibration running | at most 30 mW | 24.24 mW | tt | schematic |
| core_trim_span, drawn core alone | at least 6 deg | 0.025 deg (11.7 at tt) | ss_hot | extracted layout, open (tool) |
| residual_phase, residual_phase_mismatch, model_agreement | | not built (calmodel) | | pending |
| logic rows (sar_bench, sar_flow) | | not built | | pending |

The trim and dac_step benches run in band 2 at 5.42 to 5.49 GHz, the startup bench in band 3 at
5.24 to 5.32 GHz, and the chain calibrates at 5.56 to 5.74 GHz, moves to 5.20 to 5.30 GHz and
calibrates again; each bench prints the frequency it measured and no figure outside the band.

The project's own rows, in the same run:

| Row | Limit | Result | Corner |
|---|---|---|---|
| recal_phase, after the channel move and a 20 ns en low pulse | at most 1.5 deg | 0.382 deg | tt |
| recal_lo_amp, LO through the en pulse | at least 0.5 V | 0.785 V | ss_hot |
| recal_phase_moved, first code after the channel move | reported | 1.013 deg | ss_cold |
| detector_settling, at the strobe after a 16-code move | at most 0.25 code | 0.112 code | ss_cold |
| detector_gain, settled | at least 5 mV/deg | 4.18 mV/deg | ss_cold, open |
| trim_step_mid, codes 31 to 33 | at most 0.4 deg | 0.955 deg | ss_cold, open |
| trim_monotonic | 1 | 1 | every corner |
| dac_step_largest, dac_step_smallest | 0.75 to 1.25 LSB | 0.9998 to 1.000 LSB | every corner |
| dac_settling, DAC outputs into the core | at most 1 ns | 9.27 ns | ss_hot, open |
| comparator_resolves, 1 mV of either sign | at least 1 | 1 | every corner |
| comparator_delay, strobe to decision | at most 10 ns | 0.67 ns | ss_cold |

The drawn core (`doc/qvco_core_layout.png`, 115.3 by 207.8 um) is DRC clean in the kit's KLayout
deck and matches its schematic in LVS in the same run. Its extracted netlist is simulated only in
its own configuration, because the extraction gives most varactors a second, default junction
area (design note "Extracted varactors get a second junction area"); that is why core_trim_span
misses at ss_hot, and why the benches of nuthatch_lo hold the schematic core.

Recorded runs outside CI (`doc/recorded_runs.md`): the trim sweep over all 64 codes, the
crossings, and the chain through a 2 us supply ramp at the four corners.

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
