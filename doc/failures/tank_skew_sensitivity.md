# Weak coupling made the QVCO over-sensitive to tank mismatch

With coupling pairs of 2 x 4 um and 2.5 um phase varactors, 5 fF of extra capacitance on one tank
node (0.4% of the node) moved the I/Q phase by 9.5 degrees at tt. The series varactors divide the
gate drive, so the effective coupling ratio was near 0.12 instead of 0.4, and the kit's per-instance
length mismatch would have put the pre-trim error beyond the trim range (design review R4).

Fix: coupling pairs of 2 x 12 um, phase varactors of 4 x 7.5/0.5 um per side and a 233 ohm gate
resistor, which keeps the path pole near 5.5 GHz. The same 5 fF now gives 2.1 degrees and 10 fF
4.1 degrees. The trim range stays near +-10 degrees and the I/Q amplitude imbalance at the code
extremes fell from 0.47 dB (2 x 16 um) to 0.27 dB.

The figures before the fix come from 40 to 50 ns transients of a flat prototype netlist of the
core, buffers, detector and bench quads at tt and, where named, ss_cold, which is not kept in the
project. The figures after the fix come from that netlist and from the trim and tune benches
(`signoff sim`, schematic, tt).
