# LO buffer below 0.65 V at the top of band 0

With the planned 5.5 mA tail and 200 ohm loads, the LO at the mixer gates was 0.64 V peak
differential at 5.96 GHz, with the bench quad and the detector as load. The larger PMOS active loads
tried at the same time lowered it further (0.55 V with 150 um), because their drain capacitance adds
to the LO node.

Fix: 7 mA tails (70 times the nb_buf reference), a 2 x 15 um pair and 25 um PMOS loads. The LO is
0.76 V at 5.93 GHz in the prototype, and the tune bench measures 0.742 V at the top of band 0 at tt
(0.664 V at ss_cold, CI run of commit a5a5600). Each buffer takes
1.5 mA more than the plan's power budget.

The figures before the fix come from 40 to 50 ns transients of a flat prototype netlist of the
core, buffers, detector and bench quads at tt and, where named, ss_cold, which is not kept in the
project. The figures after the fix come from that netlist and from the trim and tune benches
(`signoff sim`, schematic, tt).
