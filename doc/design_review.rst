Design review findings
======================

The plan was reviewed twice before design work. The first review found R1 to R12, the second
S1 to S3. This table keeps, for each finding, the failing case, its severity, the fix or the
reason for none, and the test or run that would fail if the fault came back. "Now" marks a
finding whose test runs in CI today; "later" one whose test comes with a part that is not built
yet (the calibration model, the logic testbench and flow, the drawn core), each of which stands in
``signoff/pending``. Figures are from the CI run of commit 222e3fa (``signoff run
signoff/nuthatch_lo.toml``) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 22 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - When
   * - R1
     - Detector quads DC-coupled to the LO: the switches never leave weak inversion and no
       decision sees the phase.
     - serious
     - Fed LO through cap_cmim, channels and filter at 0.3 V (``vdet``), PMOS-input preamp.
     - trim bench prints ``detector_gain_mv_deg`` at every corner (2.1 to 3.9 mV/deg 25 ns after
       a code step, under the 5 mV/deg target, listed in ``signoff/pending``); main_corners.
     - now
   * - R2
     - One-sided trim gives half the range.
     - serious
     - A second output, ``trim_q = tap(64 - code)``: first a second tree on the same string, now
       a second R-2R ladder on the complement bits, terminated at vhi.
     - trim_phase_low and trim_phase_high at every corner.
     - now
   * - R3
     - Trim voltage was also the coupling-gate bias; coupling collapses at code 0.
     - serious
     - Back-to-back varactors with the trim on their centre node through rppd; coupling gates
       biased from ``vcpl``.
     - trim bench: codes 0, 16, 31, 32, 33, 48 and 63, ``monotonic``, amp_imbalance and
       amp_imbalance_mismatch.
     - now
   * - R4
     - Per-instance length mismatch gives a pre-trim error beyond the trim range.
     - serious
     - MIM-dominated tank, varactors of L = 0.5 um in repeated instances (8 per tank node),
       repeated cross-coupled and coupling devices, and coupling pairs of 2 x 12 um, which bring
       the tank sensitivity to about 2 degrees per 5 fF.
     - trim bench over the 10 mismatch samples prints ``phase_error_mid_deg``; calmodel's
       error_before and residual_phase_mismatch.
     - now (samples), later (calmodel)
   * - R5
     - DAC tree too slow at ss_cold near mid code.
     - serious
     - Taps from 0.05 to 0.35 V, NMOS-only switches, settling budgeted in cascade with the filter.
       The trees gave way to R-2R ladders (5 kohm at every code) for simulation time.
     - ``make dac-step`` at ss_cold on commit 4d1c37f (codes 32 to 48 and 48 to 40 into the
       varactor load): 17.5 ns to a quarter LSB, over the 1 ns budget, listed in
       ``signoff/pending``; main_corners at ss_cold calibrates to 0.225 degree all the same.
     - now (recorded run)
   * - R6
     - Calibration runs on a rising supply before the QVCO can oscillate.
     - serious
     - ``bias_ok`` needs the reference current and a supply in range; the SAR reset is asserted
       by en low or ``bias_ok`` low and released through two flops.
     - Icarus reset test (en high from time zero, ``bias_ok`` late); bias bench supply ramp;
       ``make chain-ramp``, the chain through a supply ramp (see S2).
     - now (reset test, bias ramp), recorded run at tt (chain ramp)
   * - R7
     - A block that never starts passes both start-up rows.
     - serious
     - Benches print no figure when the LO is under 0.5 V peak differential at the end, the bias
       current is out of its window or the record ends less than 100 ns after enable.
     - planted fault ``bias_startup_branch_removed`` fails bias_startup; measurement tests of a
       record that never starts and one that starts after its end.
     - now
   * - R8
     - One-LSB limit against an S-shaped phase curve.
     - moderate
     - Range near +-10 degrees at tt, largest step near mid at most 0.4 degree.
     - trim bench ``step_mid_deg`` (codes 31 to 33) at every corner and in the ten mismatch
       samples, at most 0.283 degree with the R-2R ladders; the full 64-code sweep.
     - now (31 to 33), later (full sweep)
   * - R9
     - An en low pulse between clock edges never reached the SAR.
     - moderate
     - en low and ``bias_ok`` low reset every SAR flop at once.
     - Icarus reset test (5 ns pulses mid-search and after ``cal_done``, clock stopped); the
       self-checking testbench with 2, 5 and 15 ns pulses at each phase.
     - now (part), later (full)
   * - R10
     - No run could show a calibration that fails to correct.
     - moderate
     - Chain skew of 12 fF on one tank node, about 5 degrees before trim, and the chain's post
       refuses an error before trim under 3 degrees; comparator offset found by bisection in
       calmodel.
     - planted fault ``code_bus_open`` fails main_typical; the preamp-shrink fault with calmodel.
     - now (bus), later (preamp)
   * - R11
     - LO buffer too weak for a real quad at 5.85 GHz.
     - moderate
     - Bench quad of four 20/0.13 um devices, buffer tails raised to 7 mA.
     - tune bench ``lo_amp_top_v``, trim bench ``lo_amp_v``, at every corner.
     - now
   * - R12
     - CI CPU estimate too low.
     - moderate
     - Short records, faults on the shortest rows, measured time per bench recorded.
     - the table of CPU time per bench in ``doc``, from the CI run.
     - now
   * - S1
     - A synthesiser moves vtune after ``cal_done``; the trim was made at another frequency and
       repeating it by taking en low stopped the VCO.
     - moderate
     - bias_gen keeps the analog blocks running through en low pulses shorter than 100 ns, while
       en low resets the SAR at once, so a short pulse repeats only the calibration.
     - chain_recal bench at tt, the project's rows recal_phase, recal_lo_amp and
       recal_phase_moved, in the CI run of commit 222e3fa: calibrated at the top of band 0 (0.16 degree), vtune moved to its
       bottom (0.89 degree with the old code, the case holds), a 50 ns en low pulse, recalibrated
       to 0.29 degree with the LO at 0.76 V or more through the pulse. The enable filter's hold
       time (bias off 141 to 217 ns after en falls) is from hand runs of bias_gen outside CI.
     - now (tt)
   * - S2
     - en tied high during a slow supply ramp: calibration ends below the minimum supply.
     - serious
     - ``bias_ok`` also needs the supply above a detector threshold between 1.0 and 1.12 V.
     - bias bench supply ramp (start-up only); ``make chain-ramp`` (``signoff sim`` at tt on the
       files of commit 4d1c37f), a recorded run of the whole chain with en tied high through the 2 us ramp: ``bias_ok`` at 1.05 V, the first
       strobe at 1.12 V, ``cal_done`` at full supply, 0.34 degree after calibration and the same
       final code (49) as the chain bench. The detector thresholds at the other corners are from
       hand runs of bias_gen outside CI (1.04, 1.08 and 1.02 V at tt, ss_cold and ff_hot, on a
       10 us ramp). The chain run is outside CI for its 54 CPU-minutes and listed in
       ``signoff/pending``.
     - recorded run (tt)
   * - S3
     - tune and trim benches without bias_gen judge the binding rows on ideal bias.
     - moderate
     - tune, trim and startup include bias_gen and trim_dac; the mismatch samples draw their
       mismatch too.
     - tune, trim and startup benches; amp_imbalance_mismatch.
     - now
