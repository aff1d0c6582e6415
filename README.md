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

Figures are from the CI run of commit a0bc6d2 (`.ci/run` on a clean clone with an empty HOME,
`signoff run` on both configurations, 51.6 minutes on 8 cores, within the 60 that CI must end
within and over the 45 aimed at; `doc/cpu_time.rst`). The CI run of commit dc2898f, which
differs from it in documents and the pending list only, printed the same table in 48.1 minutes,
and that of commit 6fc84e9, documents only again, printed it in 62.9 minutes on a machine that ran
slower per core, over the 60 that CI must end within. Every bench that holds
qvco_core simulates its extracted layout (Magic, wiring capacitance), with the other blocks as
schematics. The worst of the four corners is given; "tt, 10 samples" is the fixed-seed mismatch
run. nuthatch_lo ends `SIGNOFF OPEN`, its one failing row, dac_settling, standing in
`signoff/pending`, and qvco_core `SIGNOFF PASS`; all five planted faults were caught. The
datasheet has every row.

The chain, recalibration and calmodel benches add 24 fF from i_p to ground, so that the loop has
several degrees to correct (5.16 degrees before calibration at tt). Every row after calibration
below (main_typical, main_corners, recal_phase and the two residual rows) starts from that skew.
The IP's own I/Q error before trim is the trim bench's mid-code row, code 32 with no skew added:
0.006 degree at tt, -0.24 to +0.10 degree over the four corners and -0.61 to +1.18 degree over the
ten mismatch samples (trim bench logs of the CI run of commit 6fc84e9, whose table equals that of
a0bc6d2).

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| tuning_low, tuning_high, contiguous range | 5.15 to 5.85 GHz | 4.851 to 5.983 GHz | ff_hot, ss_cold | extracted core |
| trim_phase_low, trim_phase_high, codes 0 and 63 | 84 and 96 deg | 81.17 and 97.85 deg | ss_hot | extracted core |
| core_trim_span, drawn core alone | at least 6 deg | 9.48 deg (12.86 at tt) | ss_hot | extracted core |
| core_mid_error, code 32 without skew | at most 0.5 deg | 0.205 deg | ss_hot | extracted core |
| startup_time, enable to 90% of the LO | at most 50 ns | 40.6 ns | ss_hot | extracted core |
| amp_imbalance, over the trim codes | at most 0.5 dB | 0.216 dB | ss_hot | extracted core |
| amp_imbalance_mismatch | at most 0.5 dB | 0.126 dB | tt, 10 samples | extracted core |
| cal_done_time, enable to cal_done | at most 500 ns | 365.2 ns | ss_hot | extracted core |
| main_typical, main_corners, whole chain after calibration | at most 1.5 deg | 0.120, 0.305 deg | tt, ss_cold | extracted core |
| recal_phase, after a channel move and an en pulse | at most 1.5 deg | 0.209 deg | tt | extracted core |
| power, calibration running, the bench's two mixer quads included | at most 30 mW | 24.20 mW | tt | extracted core |
| residual_phase, after calibration | at most 1.5 deg | 0.396 deg | ss_hot | model, fitted to the extracted core |
| residual_phase_mismatch | at most 1.5 deg | 0.309 deg | tt, 10 samples | model, fitted to the extracted core |
| model_agreement, held-out codes | at most 1 deg | 0.043 deg | tt | model against the extracted core |
| logic bench: failures, cases, unknowns after reset | 0, at least 64, 0 | 0, 173, 0 | none | RTL (Icarus) |
| logic flow: route violations, setup and hold slack, derate | 0, 0 ns, 0 ns, 5% | 0, 3.58 ns, 0.125 ns, 5% | slow and fast Liberty | RTL (stock flow) |
| detector_gain, settled | at least 5 mV/deg | 5.06 mV/deg | ss_hot | extracted core |
| detector_settling, at the strobe | at most 0.25 code | 0.108 code | ss_hot | extracted core |
| trim_step_mid, codes 31 to 33 | at most 0.4 deg | 0.389 deg (0.395 and 0.400 in hand runs at 2.5 ps and with trap) | tt | extracted core |
| dac_settling, DAC outputs into the core | at most 1 ns | 10.45 ns | ff_hot | extracted core, open |

The first calibration runs at 5.60 to 5.79 GHz (band 0, -0.3 V), the recalibration at 5.36 to
5.43 GHz (band 2, +0.2 V), trim, dac_step, calmodel, startup and the core bench in band 2 at
5.30 to 5.36 GHz; each bench prints the frequency it measured and no figure outside the band.
The residual meets the 0.7 degree stretch rows at the four corners and on the ten samples of the
CI run's mismatch run. Other samples can miss the 0.7 degree stretch row, because the search ends
up to one whole local step (0.389 degree at tt) below the detector's zero before the comparator's
and the detector's offsets are added; the 1.5 degree row is met on every one of the ten. The 6 GHz
stretch row of the tuning range is missed at ss_cold (5.98 GHz) and gates nothing. Recorded runs
outside CI (the trim sweep over all 64 codes, the crossings, the trim bench at the bottom of the
band, the supply current by block) are in `doc/recorded_runs.md`; the trim bench's integration
step is in the design note "Trim bench at a 5 ps gear step: a beat in the detector and the LO
read 0.6% low".

## Use

On a fresh machine with the EDA tools and the kit under `$PDK_ROOT`:

```
make main     # builds everything, runs the chain at tt: the first calibration and the recalibration, side by side
make check    # unit tests, the logic's reset test, and `signoff run` on every configuration
```

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner. The recorded runs, outside CI
for their time, are `make trim-sweep` (all 64 codes at the four corners), `make chain-ramp` (the
whole chain through a 2 us supply ramp at the four corners), `make chain-long` (the 840 ns chain
with both calibrations, for the phase with the upper channel's code after the move),
`make supply` (the supply current of each block at tt), `make crossings` (the shortest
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
