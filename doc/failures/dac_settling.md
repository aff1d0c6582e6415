# DAC outputs settle in 4 to 14 ns, not 1 ns

The architecture's budget gives the trim DAC 1 ns to settle to a quarter LSB after a code step.
The dac_step bench (code 32 to 48, then 48 to 40, into the oscillating extracted core) measured
11.7 to 14.0 ns with the uniform string (CI runs of commits 0979df6, c804bd9 and 6cd4356, ff_hot
the slowest) and 10.45 ns on trim_i and 4.24 ns on trim_q with the graded string of commit d89c230
(`signoff sim ... dac_step --corner ff_hot` on a scratch clone of commit 5c0656a).

## Why 1 ns is out of reach with this load

Each DAC output feeds two centre nodes of its core through 2.7 kohm rppd feeds (w 0.5 um,
l 5 um), and each centre node holds the gates of eight PMOS coupling varactors and its wiring,
about 0.5 pF. The centre nodes alone therefore settle with about 1.35 ns: one nanosecond after a
step they are still about 46% short of their new level, and the feeds draw that difference from
the DAC output. For the output itself to be within a quarter LSB (1/64 of a 16-code step) at 1 ns,
its resistance must stay under about 2.7 kohm / (2 x 64 x 0.46), near 46 ohm, against the
406 ohm that the dac bench prints as rout_max at tt for the graded string. The string's tap, the
64:8 and 8:1 switches and the decoupling capacitors at the ends would all have to be many times
lower in impedance, and a faster centre node (a smaller feed) would let more of the LO's coupled
swing onto the trim net.

## Attempts

All three are runs of the dac_step bench at ff_hot (`signoff sim`, extracted core, no samples) on
scratch clones of commit 5c0656a with only xschem/trim_dac.sch changed.

| Attempt | Change | trim_i | trim_q |
|---|---|---|---|
| base | graded string, 130 uA | 10.45 ns | 4.24 ns |
| 1 | string, RTOP and RBOT four times wider (a quarter of the resistance, 520 uA, 0.47 mW more) | 4.18 ns | 2.11 ns |
| 2 | attempt 1 with the 64:8 switches at 20 um and the 8:1 switches at 48 um (twice as wide) | 6.05 ns | 4.50 ns |
| 3 | attempt 2 with CHI and CLO at 100 by 100 um (four times the area) | 6.53 ns | 3.04 ns |

A quarter of the string's resistance brings the slower output from 10.45 to 4.18 ns. Wider switches
made it slower again: their gate charge, dumped on the output at each select edge, costs more than
their lower resistance gains. Larger end capacitors did not help either. None of the three comes
near 1 ns, in line with the bound above, so the row dac_settling stays in signoff/pending with the
best figure, 4.18 ns (attempt 1), and the analysis.

The circuit keeps the 130 uA string: attempt 1 would add 0.47 mW to a supply power that already
exceeds the architecture's power budget, and the calibration does not need it. The SAR strobes the
comparator 30 ns after each code, and the detector is within a quarter code of its settled level at the
strobe at every corner (row detector_settling, met in the CI run of commit 6cd4356). The residual budget's
settling line and the datasheet's calibration timing use the measured figures of the CI run.
