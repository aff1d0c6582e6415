# Bench skew gave under 4 degrees before trim

The chain, chain_recal and calmodel benches load one tank node (i_p) with a kit wire-load
capacitor, so that the loop has a pre-trim error of at least 4 degrees to correct; the chain's
post refuses a figure below 3 degrees, since a smaller error could not show a failed correction.
With the second build's 12 fF the schematic started at 5.4 to 8.1 degrees.

With the PMOS coupling varactors and the extracted core, calmodel's error before trim fell to
3.18 degrees at ss_hot with the same 12 fF (`signoff sim signoff/nuthatch_lo.toml calmodel
--corner ss_hot`, before the CI run). At mid code the new varactors sit in inversion, so the
coupling is stronger and the quadrature error per femtofarad of tank mismatch is smaller, which
is the better design but leaves the bench with too little to correct.

Fix: the skew is 24 fF in every bench that has one (chain, chain_recal, chain_long, chain_ramp,
calmodel). calmodel at tt then starts at 5.05 degrees and ends at 0.009 (same command at tt).
The skew stays well inside the trim range, which is at least ±9.7 degrees in the core bench.
