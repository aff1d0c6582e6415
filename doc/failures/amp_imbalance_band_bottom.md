# Amplitude imbalance at the bottom of the band

In band 3 (5.17 GHz) the I/Q amplitude imbalance at the mixer gates reached 0.69 dB at ss_cold and
at ss, 1.14 V, 85 C, against 0.5 dB, and the LO fell to 0.50 to 0.53 V at the hot corner. At code
32 the imbalance was under 0.01 dB; it grew with the trim excursion.

## Cause

The series varactors set the amplitude of each coupling path as well as its phase: across the
window the coupling-gate swing of one path rises from 0.15 to 0.25 V while the other falls, so one
core gets more injection than the other, and the two tank amplitudes part by 0.8 to 1.2 dB
(design note "Trim range collapses when hot" has the probe). The buffers passed most of it on.
Their 7 x 7 um input MIM (about 75 fF) against the 30 um pair's gate made a divider that left the
pair about half the tank swing, so it did not limit; a wider pair made the divider worse
(0.52 dB at tt instead of 0.47). When hot the cores' own swing was small (0.72 V peak
differential at ss_hot, 1.0 V at tt), which left the buffer further from limiting.

## Fix

- Buffer input MIMs of 20 x 20 um (0.6 pF): the pair sees most of the tank swing and limits.
  At ss_hot the LO imbalance at the trim ends fell from 0.95 to 0.35 dB and the LO rose from 0.51
  to 0.75 V. The bands moved down by about 1%.
- Core PMOS bias replica from 2.67 to 1.6 um, which raises the core current by about 60%: the
  swing at ss_hot rose from 0.72 to 0.86 V.
- A 30 x 30 um MIM was slower to bias through the 10 kohm feed than the 30 ns holds allow and
  gave no gain.

The figures are hand runs with `signoff sim` of the scratch deck named in "Trim range collapses
when hot" (deck not kept). The trim bench of the final circuit prints the imbalance over its seven
codes at every corner and over the ten mismatch samples; `make trim-sweep` over all 64 codes.
