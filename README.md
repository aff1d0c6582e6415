# nuthatch-lo

nuthatch-lo is a self-calibrating quadrature LO for a 5 GHz direct-conversion WLAN receiver on
IHP SG13G2 (sg13_lv devices, one 1.2 V supply). Two complementary cross-coupled LC VCOs are locked
in quadrature by parallel coupling pairs, and series MOS varactors in the four coupling paths set
the I/Q phase. At enable a SAR search over a 6-bit trim code moves the I-side and Q-side coupling
varactors in opposite directions through a 65-tap rppd resistor-string DAC until a passive
quadrature phase detector on the mixer-gate nodes reads zero, and then raises `cal_done`.

The datasheet, `doc/datasheet.md`, gives the design, ports, operating conditions, the
calibration model and every row of the specification with its source and the CI run that made
it, with the main curves.

## Results

Figures are from the CI run of commit a64370b (`.ci/run` on a clean clone, `signoff run` on both
configurations, 67.0 minutes on a host that ran the unchanged chain bench 33% slower than in the
58.5-minute run of commit 145413b; `doc/cpu_time.rst`). The worst of the four corners is given;
"tt, 10 samples" is the fixed-seed mismatch run. Both verdicts are `SIGNOFF OPEN`: every failing
item stands in `signoff/pending`, and all five planted faults were caught. The datasheet has every
row.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| tuning_low, tuning_high, contiguous range | 5.15 to 5.85 GHz | 4.905 to 6.244 GHz | ss_cold, ff_hot | schematic |
| trim_phase_low, trim_phase_high, codes 0 and 63 | 84 and 96 deg | 76.40 and 103.24 deg | ss_hot | schematic |
| startup_time, enable to 90% of the LO | at most 50 ns | 37.0 ns | ss_hot | schematic |
| amp_imbalance, over the trim codes | at most 0.5 dB | 0.329 dB | ss_hot | schematic |
| amp_imbalance_mismatch | at most 0.5 dB | 0.147 dB | tt, 10 samples | schematic |
| cal_done_time, enable to cal_done | at most 500 ns | 365.2 ns | ss_hot | schematic |
| residual_phase, after calibration | at most 1.5 deg | 0.772 deg | ss_hot | model |
| residual_phase_mismatch | at most 1.5 deg | 0.741 deg | tt, 10 samples | model |
| model_agreement, held-out codes | at most 1 deg | 0.194 deg | ff_hot | model against schematic |
| main_typical, main_corners, whole chain after calibration | at most 1.5 deg | 0.389, 0.908 deg | tt, ss_cold | schematic |
| power, calibration running | at most 30 mW | 24.24 mW | tt | schematic |
| logic bench: failures, cases, unknowns after reset | 0, at least 64, 0 | 0, 173, 0 | none | RTL (Icarus) |
| logic flow: route violations, setup and hold slack, derate | 0, 0 ns, 0 ns, 5% | 0, 3.58 ns, 0.125 ns, 5% | slow and fast Liberty | RTL (stock flow) |
| core_trim_span, drawn core alone | at least 6 deg | 0.025 deg (11.7 at tt) | ss_hot | extracted layout, open (tool) |
| detector_gain, settled | at least 5 mV/deg | 4.06 mV/deg | ss_cold | schematic, open |
| trim_step_mid, codes 31 to 33 | at most 0.4 deg | 0.968 deg | ss_cold | schematic, open |
| dac_settling, DAC outputs into the core | at most 1 ns | 9.27 ns | ss_hot | schematic, open |

The trim and dac_step benches run in band 2 at 5.42 to 5.49 GHz, calmodel in band 2 at 5.41 to
5.49 GHz, the startup bench in
band 3 at 5.24 to 5.32 GHz, and the chain calibrates at 5.56 to 5.74 GHz, moves to 5.20 to
5.30 GHz and calibrates again; each bench prints the frequency it measured and no figure outside
the band. Recorded runs outside CI are in `doc/recorded_runs.md`.

## Use

On a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

```
make main     # builds everything, runs the whole chain at tt: phase before and after, time to cal_done
make check    # unit tests, the logic's reset test, and `signoff run` on every configuration
```

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner. The recorded runs, outside CI
for their time, are `make trim-sweep` (all 64 codes at the four corners), `make chain-ramp` (the
whole chain through a 2 us supply ramp at the four corners), `make crossings` (the shortest
bench of each block at the specification's crossings, `crossings/crossings.toml`) and
`make trim-estimate` (the trim bench at tt and ss_hot on the core's schematic with its wiring
estimate, `spice/qvco_core_estimate.spice`, and on the extracted core). `make layout`
draws the QVCO core (`layout/qvco_core.tcl`, Magic) and `make layout-picture` renders
`doc/qvco_core_layout.png`. `make model` compiles the Verilog-A calibration model with OpenVAF,
`make sar-bench` runs the logic's self-checking testbench, `make sar-flow` takes sar_cal through
the kit's stock OpenROAD flow, and `make datasheet-plots` redraws the datasheet's curves from the
records of the last `make check` and of `make trim-sweep`. `.ci/run` installs the packages it
needs (see `requirements.txt`) and runs `make check` from a clean build.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of rows and parts not met or not built yet,
each with its reason; CI prints it.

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
  a second, default junction area. No node of the core whose figure depends on its junction
  sits on such a net: the coupling varactors are PMOS whose wells are their own source and drain
  net (design note "Coupling varactors with diffusion on the centre node").
- There is no inductor model in the kit: `tank_coil` is the project's lumped model.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells: bias_gen, qvco_core, lo_buffer, phase_detector, comparator, trim_dac |
| `spice/` | the top level `nuthatch_lo`, the tank coil model, the wire loads between the core and its neighbours, the wiring estimate for schematic runs of the core, the co-simulation wrapper of the logic |
| `layout/` | the Magic script of the QVCO core, the rppd marker step and the picture script |
| `crossings/` | the configuration of the crossing runs |
| `rtl/` | `sar_cal.sv`, the calibration logic |
| `model/` | `calmodel.va`, the Verilog-A calibration model, and an example parameter set |
| `flow/` | the stock flow's configuration, constraints and timing script for sar_cal |
| `benches/` | ngspice decks and their post scripts, the calmodel bench, the logic's bench and flow commands |
| `measurement/` | frequency, phase, amplitude and start-up extraction used by the post scripts |
| `signoff/` | the locked limits, the two configurations (nuthatch_lo of kind models, qvco_core of kind analog) and the pending list |
| `tests/` | measurement and calmodel fit tests and their cases, the logic's reset test and self-checking testbench, planted faults |
| `doc/` | datasheet and its plots (with the script that draws them), design review table, CPU time per bench, recorded runs, notes on design failures |
