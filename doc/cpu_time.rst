CPU time per bench
==================

Each run is one ngspice process on one thread. ``make check`` runs ``signoff run`` on the two
configurations side by side on the 8 cores of a CI machine; within each, the benches start in the
order of the rows, the longest first, and the planted faults run after every row.

Schedule
--------

Written before the full CI run of the circuit with the calibration model, the logic's bench and
its flow. The minutes are from ``signoff sim`` runs of each bench with seven to eleven runs
sharing the 8 cores (calmodel at the four corners on this tree, 5.3 to 6.0 minutes), or from the
CI run of commit b86b388 for the benches that this change leaves alone.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Record
     - Runs
     - Minutes each
     - CPU-minutes
   * - nuthatch_lo, chain
     - 840 ns, two calibrations, logic co-simulated
     - 4 corners
     - 38
     - 152
   * - nuthatch_lo, calmodel
     - 150 ns core run at eleven codes, comparator bisection (16 short runs), model fit, two
       model runs
     - 4 corners and 10 samples at tt
     - 6
     - 84
   * - nuthatch_lo, trim
     - 165 ns, seven codes (195 ns until this run)
     - 4 corners and 10 samples at tt
     - 5
     - 70
   * - nuthatch_lo, startup
     - .noise, then 130 ns
     - 4 corners
     - 5.5
     - 22
   * - nuthatch_lo, tune
     - 200 ns, eight segments
     - 4 corners
     - 4.5
     - 18
   * - nuthatch_lo, dac_step
     - 120 ns, core oscillating
     - 4 corners
     - 2.5
     - 10
   * - nuthatch_lo, sar_flow
     - stock flow of sar_cal on one thread, timing at two corners
     - 1
     - 2
     - 2
   * - nuthatch_lo, sar_bench, bias, comparator_check, dac
     - Icarus, DC sweeps and short transients
     - 1, then 4 corners each
     - under 0.3
     - 3
   * - nuthatch_lo, fault preamp_input_shrunk
     - calmodel
     - 4 corners
     - 6
     - 24
   * - nuthatch_lo, faults bias_startup_branch_removed, dac_select_tied, sar_trial_kept
     - bias, dac, sar_bench
     - 4 corners, 4 corners, 1
     - under 0.2
     - 2
   * - qvco_core, DRC, LVS, extraction, core bench and the layout fault
     - as in the run of commit b86b388
     - 
     - 
     - 19

The total is about 406 CPU-minutes. The four chains start first and hold four cores for about
38 minutes. The other rows of both configurations come to about 230 CPU-minutes, of which about
150 run on the other four cores beside the chains, and the remaining 80 on all eight cores
after them, about 10 minutes. The preamp fault's four calmodel runs then take one wave of about
6 minutes, side by side with the three short faults. With about 3 minutes of set-up (packages,
netlists, the OSDI model, the logic), the schedule gives about 57 minutes, close to the 60
minutes this CI must end within. Two changes keep it there. The trim bench enables at 2 ns and
holds its later codes 17 ns instead of 20 (165 ns instead of 195, 4.3 to 4.7 minutes a run in
``signoff sim`` with eight runs on the machine). Against the CI run of commit c63d676, those
runs read the range ends within 0.15 degree (code 63, read 11 to 17 ns after the jump from
code 0, comes out lower), the imbalance within 0.01 dB, the step near mid within 0.02 degree
and the detector gain 0.04 to 0.14 mV/deg lower, at the four corners. The fault dac_select_tied moved from the trim bench to the DC
sweep of the DAC (dac_step_largest), which catches it at once, so its four trim runs no longer
join the last wave. The specification aims at 30 minutes; ci_time stays in ``signoff/pending`` with the
measured time.

Measured
--------

Wall time of each run in the CI run of commit 2237edf (``.ci/run`` on a clean clone with an empty
HOME, 8 cores, eight runs at a time), from the start and end of each run's folder. With every
core busy these are close to the CPU time of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - 50.9 min
     - 47.1 min
     - 41.8 min
     - 50.9 min
   * - trim
     - 7.8 min (samples 6.2 to 7.4)
     - 7.5 min
     - 7.2 min
     - 7.7 min
   * - startup
     - 7.2 min
     - 7.1 min
     - 6.9 min
     - 6.9 min
   * - tune
     - 5.4 min
     - 5.6 min
     - 5.7 min
     - 6.5 min
   * - dac_step
     - 3.2 min
     - 3.2 min
     - 3.3 min
     - 3.8 min
   * - bias, comparator_check, dac
     - under 0.3 min each
     -
     -
     -
   * - fault dac_select_tied (trim)
     - 7.5 min
     - 7.0 min
     - 6.8 min
     - 7.0 min
   * - fault bias_startup_branch_removed (bias)
     - 0.2 min
     - 0.2 min
     - 0.2 min
     - 0.1 min
   * - core (qvco_core, extracted)
     - 3.4 min
     - 3.5 min
     - 3.2 min
     - 3.2 min

The whole run took 58.7 minutes (04:53 to 05:52). The rows of nuthatch_lo took 51 minutes
(3059 s) with the chains as the longest path, then the faults 7.5 minutes; qvco_core ended
OPEN after about 5 minutes beside it. The run failed on one item: the dac_select_tied fault moved
the trim bench at ss_cold to 5.135 GHz, under the band, so the bench printed no figure and the
fault counted as no catch. The trim bench now runs in band 2 (5.42 to 5.49 GHz).

The CI run of commit d7684fe (the trim bench in band 2) ended green in 77.7 minutes (05:54 to
07:12), with the row phase at 68 minutes (4090 s) and the faults at 9.3 minutes. That run shared
the 8 cores with the recorded crossing runs (four more ngspice runs until about 06:45) and, from
06:52, with the four chain-ramp runs, so its times are not a measure of CI on its own machine;
its chains took about 60 minutes each instead of 42 to 51.

The CI run of commit b86b388 (the final circuit: supply detector mended, dac_step in band 2)
ended green in 43.4 minutes (10:34 to 11:17, 2606 s) on a quiet machine, ``.ci/run`` on a clean
clone with an empty HOME. The rows of nuthatch_lo took 38 minutes (2280 s), the faults
5.3 minutes (317 s); qvco_core ended OPEN beside it in about 3 minutes. Wall time of each run
from its folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - 38.1 min
     - 35.3 min
     - 31.9 min
     - 37.7 min
   * - trim
     - 6.5 min (samples 5.2 to 5.4)
     - 6.4 min
     - 6.1 min
     - 6.6 min
   * - startup
     - 5.5 min
     - 5.3 min
     - 5.2 min
     - 5.6 min
   * - tune
     - 4.5 min
     - 4.5 min
     - 4.2 min
     - 4.7 min
   * - dac_step
     - 2.5 min
     - 2.4 min
     - 2.4 min
     - 2.6 min
   * - bias, comparator_check, dac
     - under 0.2 min each
     -
     -
     -
   * - fault dac_select_tied (trim)
     - 5.3 min (the four corners side by side)
     -
     -
     -
   * - fault bias_startup_branch_removed (bias)
     - 0.1 min
     -
     -
     -

Each run was about 25% shorter than in the run of commit 2237edf with the same records and
counts; the schedule's minutes, taken with ten runs on the 8 cores, are kept as the budget.
