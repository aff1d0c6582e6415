Design review findings
======================

The plan was reviewed twice before design work and once after the first build. The first review
found R1 to R12, the second S1 to S3, the review of the first build (commit c261d12) Q1 to Q8,
and the review of the second build (commit 8645287) T1 to T13. This table keeps, for each finding, the failing case, its severity, the fix or the
reason for none, and the test or run that would fail if the fault came back. "CI" marks a
finding whose test runs in every CI run, "recorded run" one covered by a make target outside CI
(``doc/recorded_runs.md``). Figures of the R, S and Q rows are from the CI run of commit b86b388
(``signoff run`` on both configurations), those of the T rows from the runs they name.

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
     - Fed LO through cap_cmim, channels and filter at 0.3 V (``vdet``), PMOS-input preamp;
       later 0.2 V with larger feed capacitors (design note "Detector output not settled 25 ns
       after a code step", section "Attempts").
     - trim bench row detector_gain (settled output between codes 0 and 63, at least 5 mV/deg)
       at every corner; main_corners.
     - CI
   * - R2
     - One-sided trim gives half the range.
     - serious
     - A second output, ``trim_q = tap(64 - code)``, from the same 65-tap string through its own
       selection switches.
     - trim_phase_low and trim_phase_high at every corner.
     - CI
   * - R3
     - Trim voltage was also the coupling-gate bias; coupling collapses at code 0.
     - serious
     - Back-to-back varactors with the trim on their centre node through rppd; coupling gates
       biased from ``vcpl``.
     - trim bench: codes 0, 16, 31, 32, 33, 48 and 63, ``monotonic``, amp_imbalance and
       amp_imbalance_mismatch.
     - CI
   * - R4
     - Per-instance length mismatch gives a pre-trim error beyond the trim range.
     - serious
     - MIM-dominated tank, varactors of L = 0.5 um in repeated instances (8 per tank node),
       repeated cross-coupled and coupling devices, and coupling pairs of 2 x 12 um, which bring
       the tank sensitivity to about 2 degrees per 5 fF.
     - trim bench over the 10 mismatch samples prints ``phase_error_mid_deg``; calmodel over
       the same ten samples prints error_before_deg (row model_before_trim) and holds
       residual_phase_mismatch.
     - CI
   * - R5
     - DAC tree too slow at ss_cold near mid code.
     - serious
     - Taps from 0.20 to 0.50 V, NMOS-only two-level selection (at most 1.3 kohm at 100 MHz at
       ss_cold), 2.6 kohm centre-node feeds, and a detector filter of about 4 ns with the
       preamp's input, so the DAC, core and filter settle in cascade inside the strobe window.
     - dac_step bench (codes 32 to 48 and 48 to 40 into the oscillating core) row dac_settling at
       every corner, over its 1 ns budget and listed in ``signoff/pending``; trim bench row
       detector_settling (the detector at the strobe after a 16-code move) at every corner.
     - CI
   * - R6
     - Calibration runs on a rising supply before the QVCO can oscillate.
     - serious
     - ``bias_ok`` needs the reference current and a supply in range; the SAR reset is asserted
       by en low or ``bias_ok`` low and released through two flops.
     - Icarus reset test (en high from time zero, ``bias_ok`` late); bias bench supply ramp;
       ``make chain-ramp``, the chain through a supply ramp (see S2).
     - CI (reset test, bias ramp), recorded run at the four corners (chain ramp)
   * - R7
     - A block that never starts passes both start-up rows.
     - serious
     - Benches print no figure when the LO is under 0.5 V peak differential at the end, the bias
       current is out of its window or the record ends less than 100 ns after enable.
     - planted fault ``bias_startup_branch_removed`` fails bias_startup; measurement tests of a
       record that never starts and one that starts after its end.
     - CI
   * - R8
     - One-LSB limit against an S-shaped phase curve.
     - moderate
     - Range near +-10 degrees at tt, largest step near mid at most 0.4 degree. The trim gain now
       spreads by 1.5 over the corners (Q1), so the range at tt is about +-14 degrees and the
       step near mid up to 0.74 degree; open in ``signoff/pending``.
     - trim bench row trim_step_mid (codes 31 to 33) at every corner and in the ten mismatch
       samples; ``make trim-sweep``, all 64 codes at every corner.
     - CI, recorded run
   * - R9
     - An en low pulse between clock edges never reached the SAR.
     - moderate
     - en low and ``bias_ok`` low reset every SAR flop at once.
     - Icarus reset test (5 ns pulses mid-search and after ``cal_done``, clock stopped);
       sar_bench, the self-checking testbench, with 2, 5 and 15 ns pulses at eight points of
       steps 1, 3 and 6, ``bias_ok`` low mid-search and the clock stopped (rows
       logic_bench_failures, logic_bench_cases, logic_reset_unknowns); planted fault
       ``sar_trial_kept``.
     - CI
   * - R10
     - No run could show a calibration that fails to correct.
     - moderate
     - Chain skew of 12 fF on one tank node, and the chain's post refuses an error before trim
       under 3 degrees; comparator offset found by bisection in calmodel.
     - planted fault ``dac_select_tied`` (a select of trim_dac tied high) fails
       dac_step_largest; planted fault ``preamp_input_shrunk`` (one preamp input device at a
       tenth of its partner) fails comparator_resolves on the comparator bench (up to the CI
       run of commit 6cd4356 it was run against residual_phase through calmodel's bisection).
     - CI
   * - R11
     - LO buffer too weak for a real quad at 5.85 GHz.
     - moderate
     - Bench quad of four 20/0.13 um devices, buffer tails raised to 7 mA.
     - tune bench ``lo_amp_top_v``, trim bench ``lo_amp_v``, at every corner.
     - CI
   * - R12
     - CI CPU estimate too low.
     - moderate
     - Short records, faults on the shortest rows, measured time per bench recorded.
     - the table of CPU time per bench in ``doc``, from the CI run.
     - CI
   * - S1
     - A synthesiser moves vtune after ``cal_done``; the trim was made at another frequency and
       repeating it by taking en low stopped the VCO.
     - moderate
     - bias_gen keeps the analog blocks running through en low pulses shorter than 100 ns, while
       en low resets the SAR at once, so a short pulse repeats only the calibration.
     - the chain bench's second calibration (upper to lower half of the band, a 20 ns en low
       pulse) and its rows recal_phase, recal_lo_amp and recal_phase_moved, at every corner.
     - CI
   * - S2
     - en tied high during a slow supply ramp: calibration ends below the minimum supply.
     - serious
     - ``bias_ok`` also needs the supply above a detector threshold. The crossings showed the
       threshold at 1.171 V at ss, 85 C with bcs passives (bias_ok low at 1.14 V, no
       calibration); RSUP from 382 to 355 um puts it at 0.92 to 1.10 V over the corners and
       crossings (design note "Supply detector trips above the minimum supply when hot").
     - bias bench supply ramp, which prints the threshold (ok_threshold_v) at every corner;
       ``make chain-ramp`` on commit 6e3ba5e, the whole chain with en tied high through the
       2 us ramp at the four corners: ``bias_ok`` at 0.96 to 1.06 V, the first strobe at 1.04
       to 1.13 V, 0.19 to 0.91 degree after calibration (``doc/recorded_runs.md``). Outside CI
       for its 75 CPU-minutes a corner and listed in ``signoff/pending``.
     - CI (bias bench), recorded run (chain ramp)
   * - S3
     - tune and trim benches without bias_gen judge the binding rows on ideal bias.
     - moderate
     - tune, trim and startup include bias_gen and trim_dac; the mismatch samples draw their
       mismatch too.
     - tune, trim and startup benches; amp_imbalance_mismatch.
     - CI
   * - Q1
     - The trim collapses when hot at low supply (87.3 to 92.1 degrees at ss, 1.14 V, 85 C), and
       the chain there rails at code 63 with 5 degrees left.
     - serious
     - Cause: the coupling path's phase lead grows when hot, which removes the share of the trim
       that comes from the coupling strength (design note "Trim range collapses when hot").
       Coupling-gate resistors from 233 to 390 ohm, window 0.20 to 0.50 V, and a fourth locked
       corner, ss_hot.
     - trim_phase_low and trim_phase_high at the four corners, in the band; main_corners and
       recal_phase (no rail); ``make crossings``.
     - CI
   * - Q2
     - Every bench ran above the band (6.1 to 6.3 GHz); Q1 and Q3 were invisible there.
     - serious
     - trim and dac_step run in band 2 near 5.45 GHz, startup in band 3 near 5.25 GHz; the chain
       calibrates in band 1 near 5.7 GHz, then moves to band 3 and recalibrates. Each post prints the frequency it
       measured and prints no figure outside 5.15 to 5.825 GHz (the chain's calibrations also
       in their halves).
     - every row of trim, startup, dac_step and chain; tune measures the range itself.
     - CI
   * - Q3
     - Amplitude imbalance 0.69 dB at the bottom of the band at ss_cold and ss, 1.14 V, 85 C.
     - serious
     - Cause: the trim moves the coupling strength, the cores' amplitudes part and the buffers
       did not limit (design note "Amplitude imbalance at the bottom of the band"). Buffer input
       MIMs of 0.6 pF and 60% more core current.
     - amp_imbalance at the four corners in the trim bench (band 2, every code it visits),
       amp_imbalance_mismatch over ten samples; ``make trim-sweep`` over all 64 codes in band 3.
     - CI, recorded run
   * - Q4
     - R-2R ladders in place of the specified resistor string, steps of 0.44 to 1.94 LSB, the
       dac_step guard widened to 30%.
     - moderate
     - One 65-tap rppd string, two-level NMOS selection (144 switches), the decoding in sar_cal;
       the dac_step guard back at 10%.
     - dac bench rows dac_step_largest and dac_step_smallest (0.75 to 1.25 LSB) at every
       corner; planted fault ``dac_select_tied``.
     - CI
   * - Q5
     - Settling judged after one LSB, on a hand copy of the varactor load; a 16-code move left
       1.6 codes at the strobe.
     - serious
     - Detector filter of about 4 ns with the preamp input, 2.6 kohm centre-node feeds;
       dac_step holds qvco_core with its coils, bias and buffers.
     - trim bench row detector_settling (at most a quarter code at the strobe) and dac_step row
       dac_settling, at every corner.
     - CI
   * - Q6
     - m = N is not N units for W and L: the kit draws W and L once an instance.
     - moderate
     - The note "Resistor-string DAC and simulation time" corrected; the core's cross-coupled,
       coupling and varactor devices stay repeated instances, the drawn core draws them apart.
     - LVS of the drawn core against the schematic (qvco_core configuration).
     - CI
   * - Q7
     - CI took 62 to 67 minutes: the code-bus fault reran the chain after every row and
       chain_recal started late; a bus fault re-aimed at trim would not be held by its bench.
     - moderate
     - chain_recal folded into the chain, the code-bus fault replaced by a select tied inside
       trim_dac, now aimed at the DAC's DC sweep (dac_step_largest), the two configurations
       side by side, the trim bench shortened to 165 ns, and a CPU schedule in
       ``doc/cpu_time.rst`` written before each full run.
     - ``doc/cpu_time.rst``; the CI log; ci_time in ``signoff/pending``.
     - CI
   * - Q8
     - Decks included the kit's standard cells by an absolute path.
     - minor
     - The cells come through ``$PDK_ROOT`` in the configuration's ``spice.include``; no deck
       names a path of one machine.
     - every bench of both configurations and ``crossings/crossings.toml``.
     - CI
   * - T1
     - The drawn core loses its trim when hot: core_trim_span 0.025 degree at ss_hot on the
       extracted core, the chain with the extracted core rails at code 63 at both hot corners.
     - serious
     - Coupling varactors as PMOS with their gates on the centre node and drain, source and
       well on the tank or coupling-gate net, so the centre node carries no diffusion
       (design note "Coupling varactors with diffusion on the centre node"); window 0.086 to
       0.348 V at 1.2 V.
     - core_trim_span at the four corners (qvco_core); trim, calmodel and chain rows on the
       extracted core.
     - CI
   * - T2
     - The benches of nuthatch_lo hold the core's schematic, so no figure of the IP comes from
       the drawn core.
     - serious
     - qvco_core has its layout key with parasitics "c" in ``signoff/nuthatch_lo.toml``;
       ``spice/qvco_core_wires.spice`` keeps only the wires to the blocks beside the core.
     - each run's cells.spice holds "qvco_core, extracted by Magic" (read in the CI run of
       commit dc2898f for chain, calmodel, trim, dac_step, startup and tune at tt). The netlist
       column of values.csv reads "schematic" for these rows, because the same benches hold
       the other blocks as schematics; no block but the core is drawn.
     - CI
   * - T3
     - Gates on the centre node of NMOS varactors put the window a threshold above the tank's
       common mode, beyond the reach of NMOS switches.
     - serious
     - PMOS varactors put the window below the common mode. It was derived per corner from the
       phase against one trim input (half-way points 0.21 to 0.26 V); the NMOS switches keep at
       least 0.30 V of overdrive at the top tap.
     - dac bench: window ends and switch overdrive at both ends at every corner, row
       dac_switch_overdrive (at least 0.2 V).
     - CI
   * - T4
     - A reversed C-V slope would run the SAR away from quadrature.
     - serious
     - No reversal: a lower gate voltage on a PMOS varactor raises its capacitance, as a lower
       source voltage did on the NMOS ones, so the phase still rises with trim_i and the DAC,
       sar_cal and the model keep their sense.
     - trim_monotonic; the core bench fails unless the phase rises through codes 0, 32 and 63;
       main_corners.
     - CI
   * - T5
     - The 840 ns chain at a 5 ps step can't fit CI's time.
     - serious
     - chain (first calibration, 420 ns) and chain_recal (channel move 50 ns after enable,
       20 ns en pulse, recalibration, 465 ns) run side by side; the two-calibration chain stays
       as the recorded ``make chain-long`` for recal_phase_moved. Both co-simulated decks
       integrate with the trapezoidal method (design note "Co-simulated decks cost a third more
       with the gear method"). The chain is a command bench that starts both decks side by side
       in each run, so that the recalibration, whose rows queue after the specification's
       table, starts in the first minute (design note "The recalibration bench starts late in
       CI"); the solver is KLU and ``make check`` gives signoff one job a core, and the preamp
       fault runs on the comparator bench. The CI runs of commits a0bc6d2 and dc2898f took 51.6
       and 48.1 minutes, 384 and 354 CPU-minutes (``doc/cpu_time.rst``), within 60 but over
       the 45 aimed at.
     - ``doc/cpu_time.rst``, the CI log, ci_time in ``signoff/pending``.
     - CI
   * - T6
     - A fixed window sized for ±9 degrees at ss_hot makes the outer codes at tt steep.
     - serious
     - The window's ends follow the varactor threshold only through the supply divider, since
       the threshold moves by 46 mV over the corners; the spread that remains is the height of
       the phase curve (16 against 11 degrees for one input). The window was narrowed until the
       extracted core spans 9 to 13 degrees in the core bench at every corner. The string's units
       are graded by width in four segments, 8.51 to 11.01 um and mirrored about mid code, from
       the phase slope of the uniform sweep of commit f72d880, with the window at 0.111 to
       0.323 V (design note "Phase step near mid code above 0.4 degree").
     - core_trim_span and trim_step_mid at the four corners; ``make trim-sweep`` for the steps
       over the reachable codes (``doc/recorded_runs.md``).
     - CI, recorded run
   * - T7
     - The schematic's wire estimate loads no node that sets the trim.
     - moderate
     - Every bench now holds the extracted core; the schematic's estimate of the core's own
       wiring is kept for ``--schematic`` runs only (``doc/recorded_runs.md``).
     - the recorded ``--schematic`` trim run against the extracted one.
     - recorded run
   * - T8
     - The schematics are devices joined by labels.
     - moderate
     - Every leaf cell redrawn in xschem with wires, supplies at top and bottom, and a symbol of
       its own; the inner nets of bias_gen and the comparator carry names again. Some long nets
       and device bodies still join by labels, two labels sit beside wires they do not name, and
       the kit's rppd and cap_cmim symbols print their formulas across the sheet
       (``signoff/pending``, schematics_drawn and the rows after it).
     - ``tests/test_netlists.py`` against committed device lists, written from the schematics
       before the redraw and rewritten only with a change of the circuit (the graded string of
       trim_dac, the detector's sizes); LVS of qvco_core on the redrawn netlist (``signoff run
       --only lvs``).
     - pytest in CI
   * - T9
     - The crossings were not rerun on the final circuit.
     - moderate
     - ``make crossings`` on commit b95c1b7, the extracted core in every bench that holds it.
       Two misses, both mended in commit 0194cf2: at ff_hot_wcs the trim and dac_step benches
       ran under the band at vtune 0 (now 0.2 V there, through the decks' vtune_diff), and at
       ff_hot_low the detector at the strobe read 0.260 code, a ripple left by the post's fixed
       window (now a mean over whole LO periods, 0.098). dac_settling misses there as at the
       sign-off corners.
     - the crossings table of ``doc/recorded_runs.md``
     - recorded run
   * - T10
     - The time-step study leaves out the corner with the smallest margin.
     - minor
     - The study runs the first calibration at the four corners at each candidate step against
       a 2.5 ps reference at tt (``doc/cpu_time.rst``, "Time step"). For the change to the
       trapezoidal method in the co-simulated decks, gear 2.5 ps references were run at tt,
       ss_hot and ff_hot (chain) and tt (chain_recal); trap at 5 ps lies within 0.006 degree of
       them (``doc/cpu_time.rst``, "Integration method of the co-simulated decks"). The trim
       bench keeps gear at 5 ps; hand runs of its CI deck at 2.5 ps and with trap found a beat
       of the detector ripple with the step and trim_step_mid's margin at tt within the spread
       of the methods (0.389 to 0.400 degree), listed in ``signoff/pending``
       (trim_step_mid_margin; design note "Trim bench at a 5 ps gear step: a beat in the
       detector and the LO read 0.6% low").
     - the study's table; the trim bench's runs in that note
     - recorded run
   * - T11
     - The settling arithmetic of the calibration table does not close.
     - minor
     - The time constants that calmodel fits in the CI run of commit a0bc6d2 (DAC 0.45 to
       0.65 ns, phase 1.75 to 2.19 ns, detector 2.20 to 2.84 ns) replace the planned ones in
       the datasheet's calibration timing, and its residual budget takes the measured settling
       at the strobe (0.108 code, 0.04 degree). The DAC's tail into the core, 6.6 to 10.5 ns to
       a quarter LSB, stays in ``signoff/pending`` (dac_settling).
     - detector_settling at the four corners.
     - CI
   * - T12
     - The extraction's area artefact moves to the tank and coupling-gate nets.
     - minor
     - Each PMOS varactor's well is its own drain and source net, so a default junction added
       by the extraction lies between two terminals of one net.
     - the recorded core run with as set equal to ad and 3 fF more on the centre and
       coupling-gate nodes (``doc/recorded_runs.md``).
     - recorded run
   * - T13
     - The drawn core adds an I/Q error of its own (2 to 5.5 degrees before trim).
     - serious
     - The I and Q halves are drawn alike, every band and row reading the same from either end
       with I and Q exchanged; twin nets carry equal wiring within 1.3%, and the largest
       coupling between centre nets of the two cores fell from 3.3 to 0.44 fF.
     - core_mid_error (at most 0.5 degree at code 32 without skew, the schematic under 0.01)
       at the four corners.
     - CI
