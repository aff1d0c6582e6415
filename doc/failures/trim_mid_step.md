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

## Again on the extracted core: the string graded by width

With the PMOS coupling varactors and the extracted core, the uniform string gave 0.35 to 0.52
degree between codes 31 and 33 (CI runs of commits 0979df6, c804bd9 and 6cd4356, 0.52 at tt),
and `make trim-sweep` on commit f72d880 gave 0.36 to 0.53 degree as the largest step over all 64
codes: the phase against the trim voltage is steepest at mid code and flattest at the ends of the
window.

The step between two codes is the slope of the phase against the trim voltage times the voltage
across one unit of the string. The sweep of commit f72d880 gives that slope at every code;
divided by its own span, the curves of the four corners agree within 1.5%, so one grading serves
every corner. The string now has four widths of rppd unit, eight units to a segment, mirrored
about mid code: 8.51, 9.70, 10.57 and 11.01 um from the ends to the middle (29.6, 26.0, 23.8 and
22.9 ohm, 1.16 to 0.89 LSB of the string), the widest where the curve is steepest. The window was
narrowed from 0.086 to 0.348 V to 0.111 to 0.323 V, so the span stays within ±9 to ±13 degrees
(commit d89c230). From the uniform sweep the grading was expected to give, as the largest step
over codes 12 to 52, 0.385 degree at tt, 0.367 at ss_cold, 0.278 at ss_hot and 0.327 at ff_hot.

Runs of the graded string:

- dac bench at tt (`signoff sim`, commit d89c230): steps of 0.897 to 1.160 LSB of 3.31 mV, 0.428 V
  of switch overdrive at the top of the window, at most 406 ohm at the outputs.
- trim bench, largest step between codes 31, 32 and 33 (`signoff sim`, extracted core, the
  circuit of commit 93a172c): 0.389 degree at tt, 0.371 at ss_cold, 0.268 at ss_hot and 0.299 at
  ff_hot, against 0.4.
- `make trim-sweep` on commit 7b27863 at the four corners (section "Trim sweep" of the recorded
  runs): the largest step over codes 12 to 52 is 0.399 degree at tt (codes 48 to 49), 0.384 at
  ss_cold, 0.295 at ss_hot and 0.335 at ff_hot; over all 64 codes 0.404 at tt (codes 56 to 57,
  beyond the codes the calibration reaches), and the smallest step 0.239 degree (ss_hot). The
  phase rises with the code at every corner.

At tt and ss_hot the largest steps lie just above a boundary between segments (codes 48 and 56),
and tt keeps the least margin, 0.001 degree over codes 12 to 52.
