# Trim range collapses when hot

The trim moved the I/Q phase by about ±12 degrees at tt and ss_cold but only ±4 to ±7 when hot,
and the chain at ss, 1.14 V, 85 C railed at code 63 with 5 degrees left. Moving the DAC window
did not mend it: with the DAC replaced by two sources through 2 kohm, band 3, the best window at
ss_hot gave ±7.9 degrees and at ff_hot ±7.3, and the two corners wanted windows 0.1 V apart.

## Cause

A probe of the coupling path at both trim ends (the same deck, saving the coupling-gate and
tank voltages) showed that the path phase itself moves by as much or more when hot: the
difference between the two paths was 9.5 degrees at ss_cold, 13.0 at ss_hot and 11.4 at
ff_hot. What changes is how much of it reaches the I/Q phase: 2.7 times half the path
difference at ss_cold, 1.1 at ss_hot and 0.8 at ff_hot.

The series varactors change the amplitude of the coupling as well as its phase (the coupling-gate
swing went from 0.15 to 0.25 V across the window). With equal coupling strengths the I/Q error is
exactly half the path phase difference; with a fractional strength difference b it becomes
a - b cot(phi0), where a is half the path difference and phi0 the mean phase of the injected
current against the tank voltage. The coupling-gate RC high-pass (233 ohm rppd to vcpl) gave
the paths a phase lead of 9 degrees at ss_cold, 13 at ss_hot and 22 at ff_hot (the resistor is
lowest at bcs and the varactors least inverted when hot), which pushes phi0 to about 90 degrees
when hot. There the strength term vanishes (ss_hot) or opposes the phase term (ff_hot), so only
the path phase is left.

## Fix

- The coupling-gate resistors went from 233 to 390 ohm (rppd 1 x 1.5 um). The smaller lead keeps
  phi0 below 90 degrees at every corner, so the strength term adds to the phase term. With the
  string DAC the trim bench (band 3, near 5.2 GHz) gave 80.9 to 98.9 degrees at ss_hot,
  76.1 to 103.7 at ff_hot, 76.3 to 103.5 at ss_cold and 72.9 to 106.9 at tt. 312 ohm gave only
  83.0 to 96.9 at ss_hot.
- The trim window is 0.20 to 0.50 V at tt (a 65-tap string between two divider taps), which keeps
  the centre nodes out of strong inversion when hot.
- The centre-node feeds went from 10 to 2.6 kohm for settling; the trim range lost about 4%.

What it costs: the trim gain still depends on temperature through phi0, so the range at tt is
about ±17 degrees where ±10 would do, and the step near mid code is 0.52 to 0.80 degree against
the 0.4 of the step limit, which stays open. A window or coupling-gate bias that tracks
temperature would narrow the spread; it is not built.

The figures of the cause are hand runs with `signoff sim` at each corner of a scratch deck (the
trim bench with trim_dac replaced by two sources through 2 kohm rppd, band 3, 30 ns a setting,
the circuit of commit c261d12 with the core current, buffer coupling and resistor changes named
here); the deck was not kept. Those of the fix are `signoff sim` runs of the trim bench on the
final circuit before the CI run; the README has the CI figures.
