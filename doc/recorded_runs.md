# Recorded runs

Runs too long for CI, each made once on the circuit of commit 2237edf (schematic netlists, the
core's estimated wire loads from spice/qvco_core_wires.spice), with `signoff sim` through the
make targets named below. Failures are recorded as they came.

## Trim sweep

`make trim-sweep`: all 64 codes in turn, 15 ns each after 60 ns at code 0, band 3 with
vtune_p - vtune_n = +0.2 V, the phase over the last 6 ns of each code. About 50 CPU-minutes a
corner.

| Corner | Frequency (GHz) | Phase at codes 0 / 63 (deg) | Largest step, codes 16 to 48 (deg) | Largest step anywhere (deg) | Smallest step (deg) | Monotonic | Worst imbalance (dB) |
|---|---|---|---|---|---|---|---|
| tt | 5.259 to 5.273 | 72.88 / 106.87 | 0.813 (33 to 34) | 0.813 | 0.202 | yes | 0.141 |
| ss_cold | 5.190 to 5.206 | 76.20 / 103.54 | 0.757 (30 to 31) | 0.757 | 0.099 | yes | 0.373 |
| ss_hot | 5.202 to 5.212 | 80.46 / 99.08 | 0.540 (33 to 34) | 0.540 | 0.040 | yes | 0.510 at code 0 |
| ff_hot | 5.282 to 5.293 | 76.15 / 103.63 | 0.580 (34 to 35) | 0.580 | 0.176 | yes | 0.101 |

- The range holds the specification's ±6 degrees at every corner, and the phase rises with the
  code everywhere.
- The largest step between codes 16 and 48 misses the 0.4 degree of the step limit at every
  corner. The steepest part of the curve is at mid code, and the trim gain spreads by about 1.9
  between ss_hot and tt (design note "Trim range collapses when hot").
- At ss_hot code 0 reads 0.510 dB, over the 0.5 dB of amp_imbalance. Code 0 is the sweep's first
  segment, read 44 to 50 ns after enable, and code 63 reads 0.395 dB; the trim bench, which
  reaches code 0 from code 16 at 175 ns, reads 0.39 dB there. The figure is kept as measured; a
  sweep that starts at mid code would tell whether it is the start-up or the code.
