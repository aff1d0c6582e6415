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

## Settling at the strobe after a 16-code move

Reading the detector one LSB after a step hid the real case: the SAR's second decision follows a
16-code move, and its strobe comes 30 ns after the code. With the 2.5 kohm and 2 pF filter, the
preamp's input and the 10 kohm centre-node feeds, the detector was 0.47 to 1.13 codes from its
settled value at the strobe (trim bench, which now holds code 48 for 50 ns after code 32 and reads
the detector at the strobe, `signoff sim` at the four corners). A probe of the I/Q phase over the
same move showed the phase itself within 0.1 code after 10 ns at ss_hot; the detector settled
with a time constant near 8 ns, so the filter with its load was the slow part.

Fix: 1.25 kohm and 1.0 pF (about 4 ns at ss_hot with the switches and the preamp's 0.4 pF), and
centre-node feeds of 2.6 kohm. The trim bench then reads 0.13, 0.0003, 0.17 and 0.20 codes at the
strobe at tt, ss_cold, ss_hot and ff_hot, against the quarter code of the row detector_settling,
and the settled gain between codes 0 and 63 is 4.4 to 6.6 mV/deg (`signoff sim` runs of the
final circuit before the CI run). The ripple at twice the LO frequency grows with the shorter
filter; the preamp's own bandwidth filters it before the latch. The gain stays under 5 mV/deg at
ss_cold and ss_hot and stays open.
