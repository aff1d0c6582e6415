# Recorded runs

Runs too long for CI, or made once to settle a question about the drawn core, each made with
`signoff sim` on the commit that its section names, through the make target named there where
there is one. Each section says which netlist of the core its runs hold: the schematic with the
estimated wire loads of spice/qvco_core_wires.spice up to the PMOS coupling varactors, the
extracted core since (the trim sweep of commits f72d880 and 7b27863 and the crossings of commit
b95c1b7). Failures are recorded as they came.

## Trim sweep

`make trim-sweep` on commit 4a11128 (the supply detector mended, code 0 held for 120 ns): all 64
codes in turn, 15 ns each after 120 ns at code 0, band 3 with vtune_p - vtune_n = +0.2 V, the
phase and imbalance over the last 6 ns of each code. About 50 CPU-minutes a corner.

| Corner | Frequency (GHz) | Phase at codes 0 / 63 (deg) | Largest step, codes 16 to 48 (deg) | Largest step anywhere (deg) | Smallest step (deg) | Monotonic | Worst imbalance (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5.259 to 5.273 | 72.92 / 106.87 | 0.813 (33 to 34) | 0.813 | 0.184 | yes | 0.132 (code 0) |
| ss_cold | 5.189 to 5.206 | 76.36 / 103.52 | 0.753 (32 to 33) | 0.753 | 0.072 | yes | 0.301 (code 0) |
| ss_hot | 5.202 to 5.212 | 80.87 / 99.07 | 0.550 (30 to 31) | 0.550 | 0.028 | yes | 0.407 (code 0) |
| ff_hot | 5.282 to 5.293 | 76.12 / 103.66 | 0.591 (33 to 34) | 0.591 | 0.241 | yes | 0.102 (code 0) |

The sweep was run again at tt and ss_hot (`signoff sim ... trim_sweep`, the command of the make
target for those two corners) on the circuit and sweep bench of commit c63d676, for the
datasheet's plot. Its figures equal those of the table above to the printed digits.

- The range holds the specification's ±6 degrees at every corner, and the phase rises with the
  code everywhere. The imbalance stays under 0.5 dB at every code and corner; it is largest at
  the ends of the code range.
- The largest step between codes 16 and 48 misses the 0.4 degree of the step limit at every
  corner. The steepest part of the curve is at mid code, and the trim gain spreads by about 1.5
  between ss_hot and tt (design note "Trim range collapses when hot").
- The first run (commit 2237edf) held code 0 for only 60 ns and read it 44 to 50 ns after
  enable, while the LO was still rising: ss_hot then gave 0.510 dB at code 0. A hand run of the
  same deck at ss_hot holding code 0 (scratch, not kept) gave 0.494 dB at 50 ns, 0.421 at
  100 ns and 0.401 at 150 ns with the LO amplitude settling from 0.72 to 0.80 V, so the sweep
  now holds code 0 for 120 ns. The other figures of that run differ from these by at most
  0.02 degree and 0.07 dB.

The sweep on commit f72d880 (PMOS coupling varactors, window 0.086 to 0.348 V, extracted core,
band 2 at vtune 0, 5.32 to 5.34 GHz), `make trim-sweep` at the four corners side by side:

| Corner | Code 0 / 63 (deg) | Largest step | Smallest step | Monotonic | Worst imbalance |
|---|---|---|---|---|---|
| tt | 76.52 / 103.28 | 0.527 | 0.279 | yes | 0.109 dB |
| ss_cold | 77.41 / 102.01 | 0.500 | 0.242 | yes | 0.201 dB |
| ss_hot | 79.78 / 99.58 | 0.363 | 0.236 | yes | 0.304 dB |
| ff_hot | 78.92 / 101.12 | 0.435 | 0.246 | yes | 0.092 dB |

Steps are between neighbouring codes over all 64; the largest lies between codes 16 and 48 at
every corner, so the largest step over the codes the calibration can reach is the same figure. It
misses the 0.4 degree step limit at tt, ss_cold and ff_hot, as trim_step_mid does in CI; the
string's units are still equal.

The sweep on commit 7b27863 (the string graded by width, window 0.111 to 0.323 V, the detector at
0.2 V; extracted core, band 2 at vtune 0, 5.32 to 5.34 GHz), `make trim-sweep` at the four
corners side by side. The reachable codes are mid code plus or minus the largest error before
trim and the skew, about 20 codes: the steps from 12 to 52.

| Corner | Code 0 / 63 (deg) | Largest step, codes 12 to 52 | Largest step, all 64 | Smallest step | Monotonic | Worst imbalance |
|---|---|---|---|---|---|---|
| tt | 78.15 / 101.59 | 0.399 (48 to 49) | 0.404 (56 to 57) | 0.324 | yes | 0.090 dB |
| ss_cold | 78.75 / 100.59 | 0.384 (21 to 22) | 0.384 (21 to 22) | 0.307 | yes | 0.167 dB |
| ss_hot | 81.05 / 98.24 | 0.295 (48 to 49) | 0.318 (56 to 57) | 0.239 | yes | 0.250 dB |
| ff_hot | 80.43 / 99.56 | 0.335 (15 to 16) | 0.347 (56 to 57) | 0.266 | yes | 0.073 dB |

Every step over the reachable codes is within 0.4 degree, tt by 0.001; over all 64 codes tt
exceeds it by 0.004 between codes 56 and 57, which no calibration here reaches. The worst
imbalance is at code 63 at every corner. The steps between codes 31 and 33 are 0.384, 0.361,
0.267 and 0.294 degree, within 0.010 of the trim bench's step_mid on the same circuit (design
note "Phase step near mid code above 0.4 degree").

## Crossings

`make crossings`: the shortest bench of each block at the crossings that the four sign-off
corners miss (`crossings/crossings.toml`): ff_hot_low (ff, 1.14 V, 85 C, bcs passives),
ss_cold_bcs and ss_hot_bcs (ss, 1.14 V, -20 and 85 C, bcs passives) and ff_hot_wcs (ff, 1.26 V,
85 C, wcs passives).

On the final circuit: `make crossings` on commit b95c1b7 (PMOS coupling varactors, graded
string, detector at 0.2 V; the extracted core in every bench that holds it), then the two mends
of commit 0194cf2 below. The trim columns are the trim bench's post of commit 0194cf2 run again
on the records of commit b95c1b7; at ff_hot_wcs dac_step and trim were run again with commit
0194cf2's decks (`signoff sim crossings/crossings.toml BENCH --corner ff_hot_wcs`, the command of
the make target).

| Bench, figure | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|
| bias, start-up (ns) | 10.1 | 8.1 | 12.7 | 9.5 |
| bias, bias_ok at the end | high | high | high | high |
| bias, supply detector threshold (V) | 0.957 | 1.060 | 1.100 | 0.925 |
| bias, supply current (uA) | 451 | 629 | 532 | 395 |
| comparator_check, resolves / delay (ns) | 1 / 0.38 | 1 / 0.67 | 1 / 0.64 | 1 / 0.32 |
| dac_step, settling (ns) | **9.99** | **9.60** | **9.34** | **6.17** (no figure at vtune 0: 5.141 GHz) |
| startup, t90 (ns) | 22.9 | 21.3 | 30.5 | 25.3 |
| tune, range (GHz) | 4.864 to 6.051 | 5.043 to 6.084 | 5.025 to 6.118 | 4.670 to 5.911 |
| trim, codes 0 / 63 (deg) | 81.2 / 98.5 | 79.5 / 99.9 | 81.8 / 97.7 | 78.6 / 100.9 (no figure at vtune 0: 5.1499 GHz) |
| trim, imbalance (dB) | 0.09 | 0.20 | 0.26 | 0.06 |
| trim, LO amplitude (V) | 0.82 | 0.86 | 0.73 | 0.90 |
| trim, detector at the strobe (codes) | 0.098 (**0.260** with the post of b95c1b7) | 0.015 | 0.029 | 0.104 |
| trim, detector gain (mV/deg) | 5.81 | 5.41 | 5.11 | 6.38 |
| trim, step near mid (deg) | 0.303 | 0.332 | 0.247 | 0.360 |
| trim, frequency (GHz) | 5.38 | 5.52 to 5.53 | 5.53 | 5.23 to 5.24 |

Every row holds at the four crossings except dac_settling, which misses there as at the sign-off
corners (`signoff/pending`). Misses and mends:

- ff_hot_wcs: with wcs capacitors the trim and dac_step benches' operating point, band 2 at
  vtune 0, lies under the band (5.1499 and 5.141 GHz), and they printed no figure. The block
  works there: the tune bench covers 4.67 to 5.91 GHz, and a receiver tunes up to its channel.
  Both decks now take the differential tuning voltage as a parameter, vtune_diff, 0 at the
  sign-off corners and 0.2 V at ff_hot_wcs, where they run at 5.23 GHz.
- ff_hot_low: the detector at the strobe read 0.260 code from its settled level, against the
  quarter code of detector_settling. The record had settled; the post's fixed 1 ns window took in
  part of the detector's ripple at twice the LO frequency. The post now averages over whole LO
  periods (design note "Detector reading at the strobe took in part of the LO ripple"): 0.098.

Earlier run, on the schematic core with its wire estimate: the trim bench ran in band 2 (the
circuit and benches of commit d7684fe), the
others as at commit 2237edf, which differs only in that bench. The stream at ff_hot_wcs stopped
after dac_step on the first pass; its startup, tune and trim runs were made by hand with the same
command.

| Bench, figure | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|
| bias, start-up (ns) | 10.2 | 8.1 | 12.7 | 9.5 |
| bias, bias_ok at the end | high | high | **low** (high after the fix) | high |
| bias, supply current (uA) | 451 | 630 | 531 | 395 |
| comparator_check, resolves / delay (ns) | 1 / 0.38 | 1 / 0.67 | 1 / 0.64 | 1 / 0.32 |
| dac_step, settling (ns) | 7.8 | 8.0 | 7.9 | **no figure: 5.062 GHz** (8.83 at 5.24 GHz in band 2) |
| startup, t90 (ns) | 19.9 | 19.1 | 28.6 | 21.4 |
| tune, range (GHz) | 4.888 to 6.303 | 5.114 to 6.413 | 5.076 to 6.414 | 4.697 to 6.164 |
| trim, codes 0 / 63 (deg) | 77.4 / 102.4 | 73.1 / 106.7 | 77.2 / 102.6 | 74.5 / 105.0 |
| trim, imbalance (dB) | 0.13 | 0.36 | 0.43 | 0.09 |
| trim, detector at the strobe (codes) | 0.01 | 0.02 | 0.03 | 0.14 |
| trim, detector gain (mV/deg) | 5.6 | **4.5** | **4.8** | 6.3 |
| trim, step near mid (deg) | **0.55** | **0.93** | **0.67** | **0.62** |
| trim, frequency (GHz) | 5.48 to 5.49 | 5.68 to 5.70 | 5.67 to 5.68 | 5.24 to 5.26 |

Misses (those still open are listed in `signoff/pending`):

- At ss_hot_bcs bias_ok rose and then fell again within the 2.2 us record, with the reference
  current in its window, so the SAR would have stayed in reset and never calibrated. The supply
  detector of bias_gen tripped at 1.171 V there; it was mended (design note "Supply detector
  trips above the minimum supply when hot"), and the bias bench rerun at the four crossings with
  `signoff sim` on the mended bias_gen (commit of that note) ends with bias_ok high at all four,
  with the threshold at 1.100 V at ss_hot_bcs.
- At ff_hot_wcs the dac_step bench ran at 5.062 GHz in band 3 and printed no figure. The block
  works (startup and trim there are in order); the bench's band setting was too low for wcs
  capacitors. The bench now runs in band 2 with vtune at 0, as the trim bench; `signoff sim` of
  it at ff_hot_wcs then gives 5.24 GHz and 8.83 ns of settling, and at tt 5.46 GHz and 7.49 ns
  (runs before the CI run of the final commit).
- The step near mid and the detector gain miss as at the sign-off corners.

## Trim bench at the bottom of the band

The trim bench, whose rows CI judges in band 2 at vtune 0 (5.32 to 5.34 GHz), run at the four
corners near the bottom of the band: `signoff sim signoff/nuthatch_lo.toml trim --corner C
--samples 0 --at vtune_diff=-0.35` on commit 0194cf2 (-0.3 V at ff_hot, where -0.35 V put the LO
at 5.138 GHz, under the band, and the bench printed no figure). The 5 ps gear step of the bench
beats with the detector's ripple there, so the same decks were also run with the step at 2.5 ps
(the composed deck with only the step changed, ngspice by hand in a copy of its folder, the
bench's post on the record); the design note "Trim bench at a 5 ps gear step: a beat in the
detector and the LO read 0.6% low" gives both.

| Corner | Frequency at 2.5 ps (GHz) | Codes 0 / 63 (deg) | Imbalance (dB) | LO amplitude (V) | Detector gain (mV/deg) | Detector at the strobe (codes), 2.5 ps / 5 ps | Step near mid (deg) |
|---|---|---|---|---|---|---|---|
| tt | 5.186 to 5.192 | 79.90 / 99.59 | 0.09 | 0.94 | 6.45 | 0.026 / **0.407** | 0.337 |
| ss_cold | 5.201 to 5.208 | 79.45 / 99.78 | 0.15 | 0.85 | 5.23 | 0.022 / 0.179 | 0.344 |
| ss_hot | 5.194 to 5.200 | 82.15 / 96.94 | 0.23 | 0.71 | 5.11 | 0.057 / **0.365** | 0.243 |
| ff_hot | 5.194 to 5.198 | 81.95 / 97.74 | 0.08 | 0.95 | 6.70 | 0.058 / **0.552** | 0.260 |

At 2.5 ps every row of the trim bench holds 36 to 58 MHz above the bottom of the band, and the
phase rises with the code at every corner. The range is narrowest at ss_hot, 82.15 to 96.94
degrees, 0.94 degree inside the 96 of trim_phase_high. At 5 ps the detector at the strobe misses
the quarter code at tt, ss_hot and ff_hot through the beat alone; the other figures agree with
2.5 ps within 0.05 degree, 0.007 dB and 0.4% of gain.

## Chain through a supply ramp

`make chain-ramp` on commit 6e3ba5e (the supply detector mended): the whole chain with en tied
high while the supply ramps from 0 to the corner's vdd in 2 us, band 1 with vtune at -0.2 V as
the chain's first calibration; the phase is read from 20 ns after `cal_done` to the end of the
record. About 75 CPU-minutes a corner.

| Corner | Supply at bias_ok (V) | Supply at the first strobe (V) | Supply at cal_done (V) | cal_done (ns) | Final code | Frequency (GHz) | Phase error after (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.991 | 1.059 | 1.197 | 1995 | 39 | 5.669 | 0.393 |
| ss_cold | 1.040 | 1.109 | 1.140 | 2175 | 38 | 5.742 | 0.909 |
| ss_hot | 1.065 | 1.132 | 1.140 | 2215 | 44 | 5.700 | 0.219 |
| ff_hot | 0.958 | 1.037 | 1.181 | 1875 | 41 | 5.562 | 0.191 |

- Every corner calibrates to within the 1.5 degree of the main rows, in the band, with errors
  close to those of the chain bench's first calibration at a steady supply (main_typical and
  main_corners, CI run of the final commit).
- The first decisions fall on a supply still under the 1.14 V minimum (down to 1.04 V at ff_hot)
  and `cal_done` rises before the supply has reached 1.14 V at tt and ff_hot, whose final supply
  is higher; the phase after the ramp stays in the limit, so the MSB decisions taken low hold.
  Only these four ramps were run: a slower ramp, which would put the whole search under the
  minimum supply, was not.

## Chain with two calibrations

`make chain-long` runs the 840 ns chain that CI ran as the chain bench up to commit 8645287
(`benches/chain_long.sp`): the first calibration in the upper half of the band, the move to the
lower half at 405 to 415 ns, a 20 ns en low pulse at 430 ns and the second calibration, at the
four corners. It measures recal_phase_moved, the phase error with the upper channel's code after
the move, which needs a finished first calibration and so is not in CI, where the first
calibration (chain) and the recalibration (chain_recal) are separate benches. The run takes 37 to
57 minutes a corner at a 5 ps step.

The deck has not been run under this name. As the chain bench it gave 0.409 degree for
recal_phase_moved at tt in the CI run of commit a64370b (`doc/datasheet.md`).

## Junction areas and centre-node load of the extracted core

The core bench (`signoff sim signoff/qvco_core.toml core --corner C --samples 0`) on commit
17dbaf3 at ss_hot and ff_hot, on three netlists of the drawn core:

- As extracted: the netlist that signoff extracts, with as = 0 and ps = 0 on 54 devices (three of
  the four coupling varactors on each tank and coupling-gate net, and 30 of the 32 tuning
  varactors).
- Areas given: the same netlist with as and ps set equal to ad and pd on those 54 devices.
- Areas given, 3 fF: that netlist with 3 fF more to vss on each centre node (cti_p, cti_n, ctq_p,
  ctq_n) and each coupling-gate node (gci_p, gci_n, gcq_p, gcq_n).

The last two were made from the run's netlists/qvco_core.spice by a short script and simulated
through a copy of signoff/qvco_core.toml whose qvco_core cell has the `extracted` key, so that
signoff matched each against the schematic before the run. The script and the copy were scratch
files and are not kept. About 6 CPU-minutes a run.

| Netlist | Corner | trim_span_deg | mid_error_deg | phase_a / phase_b (deg) | freq_ghz |
|---|---|---|---|---|---|
| As extracted | ss_hot | 11.339 | 0.2026 | 78.182 / 101.34 | 5.3595 |
| Areas given | ss_hot | 11.339 | 0.2026 | 78.182 / 101.34 | 5.3595 |
| Areas given, 3 fF | ss_hot | 11.222 | 0.1892 | 78.324 / 101.22 | 5.3617 |
| As extracted | ff_hot | 12.632 | 0.1063 | 77.368 / 102.71 | 5.3519 |
| Areas given | ff_hot | 12.632 | 0.1063 | 77.368 / 102.71 | 5.3519 |
| Areas given, 3 fF | ff_hot | 12.395 | 0.1296 | 77.605 / 102.57 | 5.3524 |

- Giving the areas changes no printed digit, and the waveforms of the two runs differ by at most
  9 nV. For these single-finger devices the kit's sg13_lv subcircuits replace as = 0 by
  as = w · 0.34 um and ps = 2 (w + 0.34 um), which are the ad and pd that Magic writes, so both
  netlists hold the same devices.
- The default areas sit on PMOS varactors whose n-well is the same net as their source and drain,
  so a junction added by the extraction lies between two terminals of one net and carries no
  charge. The same holds for the one device of each net to which Magic gives the large area
  (41.1 um2 on a tank net, 19.1 um2 on a coupling-gate net). Only the NMOS tuning varactors, with
  their bulk on vss, keep a real extra junction, on vtune_p, a control node fed through 1 kohm,
  and it is alike in all three netlists.
- 3 fF on each centre and coupling-gate node, a fifth to a quarter of the 11.5 to 14.2 fF of
  wiring that the extraction finds there, takes 0.12 degree of span at ss_hot and 0.24 at ff_hot
  and moves the mid-code error by at most 0.023 degree. core_trim_span keeps more than 5 degrees of margin
  at both corners.

## Schematic core with its wiring estimate

`make trim-estimate` on commit 17dbaf3 with the estimate added to it (spice/qvco_core_estimate.spice
and the core_estimate entry of signoff/nuthatch_lo.toml): the trim bench at tt and ss_hot on the
core's schematic with the estimate (`signoff sim signoff/nuthatch_lo.toml trim --schematic
-D core_estimate=spice/qvco_core_estimate.spice`), then on the extracted core (the same command
without `--schematic` and `-D`). The estimate loads the schematic's tank, centre, coupling-gate
and PMOS-gate nets with each net's wiring capacitance to vss in the extraction. Two more rows
come from the same commands at the same commit and corners: the schematic with
spice/qvco_core_wires.spice alone (`--schematic`, no `-D`), and a first version of the estimate
that took each net's whole wiring capacitance to vss, its coupling to other nets included (82 to
88 fF on a tank net, 11.5 to 14.2 fF on a centre or coupling-gate net, 26 to 28 fF on a PMOS
gate). About 8 CPU-minutes a run.

| Corner | Core | phase_low (deg) | phase_high (deg) | detector_gain (mV/deg) | settle_codes | step_mid (deg) | freq (GHz) |
|---|---|---|---|---|---|---|---|
| tt | schematic, no estimate | 74.964 | 104.53 | 5.671 | 0.009 | 0.678 | 5.434 to 5.446 |
| tt | schematic, whole wiring to vss | 74.948 | 104.36 | 5.731 | 0.037 | 0.689 | 5.225 to 5.237 |
| tt | schematic, estimate | 74.735 | 104.33 | 5.694 | 0.111 | 0.669 | 5.347 to 5.359 |
| tt | extracted | 74.402 | 105.11 | 5.683 | 0.070 | 0.678 | 5.333 to 5.344 |
| ss_hot | schematic, no estimate | 78.648 | 100.76 | 4.654 | 0.054 | 0.451 | 5.443 to 5.453 |
| ss_hot | schematic, whole wiring to vss | 79.866 | 99.30 | 4.612 | 0.109 | 0.426 | 5.210 to 5.220 |
| ss_hot | schematic, estimate | 78.843 | 100.09 | 4.635 | 0.016 | 0.437 | 5.345 to 5.356 |
| ss_hot | extracted | 78.023 | 100.90 | 4.684 | 0.118 | 0.466 | 5.326 to 5.336 |

- With the estimate the schematic runs within 20 MHz of the extracted core at both corners,
  against 100 to 120 MHz above it with no estimate. The whole wiring taken to vss put it 110 to
  120 MHz below. Most of a tank net's wiring couples it to other nets (50 of the 82 fF on i_p,
  13 fF of it to i_n), and the schematic's devices differ from the extracted ones as well, so the
  estimate's values were chosen by this comparison, not derived.
- No load to ground reproduces the extracted trim range. The extraction puts 3.0 to 3.1 fF between
  each centre node and each outer net of its varactors, in parallel with them, and the extracted core
  reaches the widest range. With the estimate the schematic reads each end up to 0.8 degree short
  of the extracted core, at both corners, which is on the safe side for trim_phase_low and
  trim_phase_high.
- detector_gain with the estimate is within 1.1% of the extracted core, and step_mid within
  0.03 degree. In every netlist detector_gain misses at ss_hot and step_mid at both corners, as
  `signoff/pending` lists. settle_codes scatters from 0.01 to 0.12 code with no order among the
  four netlists, all within the 0.25 of detector_settling.
- The estimate serves the benches that hold the core as xcore at the top level. The chain holds it
  inside nuthatch_lo, and crossings/crossings.toml still simulates the schematic with no estimate.

## Supply current by block

The supply bench (`signoff sim signoff/nuthatch_lo.toml supply --corner tt`, the command of
`make supply`) on commit b95c1b7 (graded string, detector at 0.2 V with its larger feed
capacitors), at tt only, extracted core, LO at 5.33 GHz: bias_gen 0.506 mA, qvco_core 7.675 mA,
lo_buffer I 5.020 mA and Q 5.027 mA, comparator (idle) 0.115 mA, trim_dac 0.130 mA, select
drivers 0.00001 mA; 18.47 mA and 22.17 mW in all, without the logic. The other corners were not
run. The datasheet's section "Supply current" sets these against the power budget.

On commit aaa4972 (uniform string, detector at 0.3 V) the same bench gave 18.42 mA: the buffers
drew 4.992 and 4.999 mA, 0.056 mA less in all; their outputs carry the detector's feed
capacitors, which have twice the area since.
