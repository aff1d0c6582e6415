# First QVCO wiring oscillated with Q leading I

The first prototype fed the I tank from +Q and the Q tank from -I. It locked with Q leading I by
90 degrees (270 degrees of lag), the wrong one of the two modes.

Fix: the I tank is pushed by -Q and the Q tank by +I. The phase lead of the coupling paths then
selects the mode with Q lagging I, which every bench checks (a start-up in the other mode prints no
figure).

The figures before the fix come from 40 to 50 ns transients of a flat prototype netlist of the
core, buffers, detector and bench quads at tt and, where named, ss_cold, which is not kept in the
project. The figures after the fix come from that netlist and from the trim and tune benches
(`signoff sim`, schematic, tt).
