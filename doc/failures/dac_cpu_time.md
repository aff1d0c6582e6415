# Resistor-string DAC and simulation time

The first trim_dac was the planned 65-tap rppd string with two NMOS-only binary trees: 276 MOS
devices, as many as the two VCO cores, buffers and detector together. Every one of them is a PSP
model evaluated at each 4 ps step of every bench that holds the DAC (startup, tune, trim, chain).
The chain took about 50 minutes a corner, and the CI run of the whole configuration did not finish
within its two hours. A 40 ns profile of the chain at tt (`rusage all`, a hand run on the circuit
of commit ca15c2c, deck not kept) spent 91 of its 107
seconds loading device models, with about 700 MOS devices in the deck. A larger time step is no
way out: with a 10 or 20 ps maximum step the run took as long (more rejected steps) and the I/Q
phase moved by 0.25 degree.

Fix: two R-2R ladders (R = 5 kohm, 2R = 10 kohm) between vlo = 0.05 V and vhi = 0.35 V, each leg
switched by two 16 um NMOS devices, the I ladder terminated at vlo and the Q ladder, driven by the
complement bits, terminated at vhi. So trim_i = tap(code) and trim_q = tap(64 - code) as before,
both 0.2 V at code 32, the switches keep the overdrive of design review R5, and the DAC has 36 MOS
devices. In the same change the mirror arrays of bias_gen became kit devices with m = N; that took
bias_gen from 155 to 65 MOS devices. The statistics of such a device are not those of N repeated
units: the kit's mismatch library divides only the threshold and mobility draws by
sqrt(m*W*L), while W and L are drawn once for the instance with an absolute sigma and shared by
all m copies, so at L = 0.13 um an m = 4 device carries twice the length spread of four units.
The bias mirrors (L of 0.25 to 1 um, where the length draw is small against L) and the
comparator's preamp arrays keep m = N; the core's cross-coupled, coupling and varactor devices,
whose matching sets the I/Q phase, stay repeated instances. The same 40 ns profile with the
bias change alone (a hand run before commit e584130) took 96 s instead of 111 s. The
comparator's preamp arrays (input pairs, tail, bleeders) went the same way, from 30 to 5 MOS
devices; its check deck still resolves a 1 mV input of either sign, with 0.44 ns from strobe to
decision at tt and 0.67 ns at ss_cold (comparator_check in the CI run of commit 222e3fa). The chain deck now holds
about 320 MOS devices instead of about 660.

What it costs: the ladders draw a code-dependent current from the reference divider (1 mA, vhi
has a 0.25 kohm source), so the differential steps range from 0.44 to 1.94 mean LSB over the
codes, with the largest steps near codes 0 and 63 and 0.85 to 1.02 LSB between codes 28 and 35
(a DC sweep of trim_dac at tt by hand on the circuit of commit e584130, deck not kept). The code stays monotonic. The divider adds 1.2 mW. The
output resistance is 5 kohm at every code, and `make dac-step` at ss_cold measures 17.5 ns to a
quarter LSB on commit 4d1c37f (15.2 ns with the trees, on the circuit of commit ca15c2c), still dominated by the 10 kohm centre-node feeds.
A buffered reference would remove the end-code steps and most of the divider current; it is not
built.

Result: in the CI run of commit 222e3fa each chain took 18 to 20 minutes instead of about 50, and
the whole CI run 62 minutes instead of about 2 hours, with every row of the chain met as before
(0.33 degree after calibration at tt).

## The string restored

The ladders were not the specified DAC, and their uneven steps forced the step guard of the
dac_step deck from 10% to 30%. trim_dac is again one 65-tap rppd string (64 units of 31 ohm
between divider taps at 0.20 and 0.50 V, 150 uA), now with a two-level selection: 64 segment
switches a side join the taps of the selected segment to eight fine lines, and eight fine switches
join one fine line to the output. The 3-to-8 decoding moved into sar_cal, which drives the eight
segment and eight fine selects through kit inverters. That is 144 switches and 32 driver
devices, against 276 switches and 24 driver devices for the two binary trees; the chain deck
holds about 430 MOS devices. The steps are 1.000 LSB within 0.01% at every corner (dac bench,
DC, no load).
