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
filter; the preamp's own bandwidth filters it before the latch. The gain stayed under 5 mV/deg at
ss_cold and ss_hot (4.12 and 4.62 mV/deg in the CI run of commit 6cd4356); the attempts below
follow.

## Attempts on the gain

The switches of each quad sit at the channel bias `vdet` and see the LO through the feed
capacitors. A lower channel bias gives them more overdrive for the same LO swing, so more of the
phase reaches the filter. A probe with ideal sources for the bias (trim bench, extracted core,
ss_cold) gave 3.60, 4.12, 5.20 and 5.63 mV/deg at 0.4, 0.3, 0.2 and 0.1 V, and at ss_hot 4.62 at
0.3 V and 4.94 at 0.2 V. 0.2 V was tried as the smaller move from the
operating point that the preamp and the comparator were sized at; 0.1 V was not tried in the
circuit.

Each attempt is a `signoff sim` of the trim bench (extracted core, no samples) on commit 7e0f543
with only the named change; the base is the CI run of commit 6cd4356 (uniform string).

| Attempt | Change | Gain ss_cold | Gain ss_hot | Settling ss_cold / ss_hot (codes) | LO amplitude ss_hot |
|---|---|---|---|---|---|
| base | channels at 0.3 V, feed capacitors 8 x 8 um | 4.12 | 4.62 | at most 0.115 over the corners | not printed |
| 1 | RDET 115 to 76.6 um: channels at 0.2 V | 4.86 | 4.88 | 0.024 / 0.165 | 0.714 V |
| 2 | attempt 1 and feed capacitors 11.3 x 11.3 um (twice the area) | 5.17 | 5.05 | 0.008 / 0.156 | 0.698 V |
| 3 | attempt 2 and detector switches 4 um wide | 4.80 | 4.72 | 0.021 / 0.127 | 0.631 V |

Attempt 2 also gave, at ss_cold, 0.843 V of LO amplitude, 0.145 dB of imbalance and 78.86 and
100.21 degrees at codes 0 and 63; at ss_hot 0.216 dB, 81.17 and 97.85 degrees. The larger feed
capacitors pass more of the LO to the switches' gates against their own gate load; they load the
LO buffer more, which the LO amplitude (at least 0.5 V) still allows. Wider switches (attempt 3)
load the fed nodes as much as they gain in overdrive and lose both gain and LO amplitude.

The circuit takes attempt 2: channels at 0.2 V, feed capacitors 11.3 x 11.3 um. Its figures at
the four corners are those of the CI run named in the datasheet.
