# Extracted varactors get a second junction area

The drawn core (layout/qvco_core.tcl) is DRC clean in the kit's KLayout deck and matches its
schematic in LVS, but its extracted netlist loses nearly all of the trim at ss_hot: the core
bench gives 90.0 and 90.9 degrees at the two end codes instead of about ±9 degrees, and the trim
bench with the extracted core 89.5 to 91.3 degrees, not monotonic (`signoff sim` of both benches
at ss_hot, before the CI run). At tt the same trim bench gives 76.8 to 102.1 degrees.

Cause: Magic gives a net's whole source diffusion to the first device on it and writes as = 0 and
ps = 0 on the others. The varactors have source and drain on one net (a centre node, or vtune),
so on each centre node one device carries the node's 30.8 um2 and 245 um and seven carry 0. The
kit's sg13_lv subcircuits read as = 0 as "not given" and compute default source and drain
areas, so those seven devices get a second junction each, about 35% more junction capacitance on
every centre node. The same case (source and drain tied, one device left with zero area) is an
open report on Magic's issue tracker, "Unexpected extraction". Hand runs of the core bench with the extracted netlist (scratch decks, not
kept) showed the cause: at ss_hot the figure was 4.9 degrees with the netlist as extracted (trim
inputs at 0.2 and 0.5 V, vtune at 0), 14.0 with as and ps set equal to ad and pd on the 64 such
devices, 17.3 with that and no wiring capacitance, and 17.4 for the schematic without wire loads.

What was done: the extraction is the sign-off tool's and is not changed here. The drawn core is
judged in its own configuration (signoff/qvco_core.toml: DRC, LVS, extraction and core_trim_span),
where the ss_hot figure is listed with a reason that starts with "tool:". The benches of
signoff/nuthatch_lo.toml hold the core's schematic, with its estimated wire loads moved to
spice/qvco_core_wires.spice because the drawn block may carry none, until the extraction writes
areas that the kit's model reads as given.

## Later

The coupling varactors were redrawn as PMOS with their gates on the centre node and their wells
on their own source and drain nets (design note "Coupling varactors with diffusion on the centre
node"). The default junction that the extraction adds then lies between two terminals of one net,
every bench of nuthatch_lo holds the extracted core, and the schematic stands in nowhere for the
drawn core.
