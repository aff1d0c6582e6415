# Detector output not settled 25 ns after a code step

The trim bench reads the detector 25 ns after each code step. The prototype, with no comparator on
the filter, gave 5.4 mV/deg at tt. With the real comparator the figure fell to 3.0 mV/deg at tt and
1.9 mV/deg at ss_cold (CI run of commit 4090731), because the preamp's input pair of at least 40 um2 per device,
with its Miller gain, puts about 1.4 pF on the 5 kohm and 1 pF filter, and the output was still
rising at the end of each segment.

First step: the filter is 2.5 kohm and 2 pF, the same 5 ns alone, so the preamp's load slows it
less. The trim bench at ss_cold then reads 2.2 mV/deg (`signoff sim`, schematic). This is still
under the 5 mV/deg of the residual budget, so the figure stands in `signoff/pending` until the
comparator's input capacitance or the filter is changed again.
