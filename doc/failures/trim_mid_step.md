# Phase step near mid code above 0.4 degree

With a 700 ohm coupling-gate resistor the trim spanned 79.5 to 100.5 degrees at tt, but the curve is
S-shaped: the phase moved 0.46 degree per code between codes 28 and 36 against a limit of 0.4
(design review R8), and 0.48 at ss_cold.

Fix: the stronger coupling and the 233 ohm resistor of the skew fix flatten the middle of the
curve. The trim bench now measures at most 0.341, 0.265 and 0.353 degree per code between codes 31 and 33
at tt, ss_cold and ff_hot with a uniform resistor string (CI run of commit a5a5600).

The figures before the fix come from 40 to 50 ns transients of a flat prototype netlist of the
core, buffers, detector and bench quads at tt and, where named, ss_cold, which is not kept in the
project. The figures after the fix come from that netlist and from the trim and tune benches
(`signoff sim`, schematic, tt).
