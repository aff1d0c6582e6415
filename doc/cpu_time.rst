CPU time per bench
==================

Each run is one ngspice process on one thread. ``make check`` runs ``signoff run`` on the two
configurations side by side on the 8 cores of a CI machine; within each, the benches start in the
order of the rows, the longest first, and the planted faults run after every row.

Schedule
--------

Written before the full CI run of the circuit with the string DAC, and kept for the later runs,
whose benches have the same records and counts, from ``signoff sim`` runs of
each bench on that circuit with eight to ten runs sharing the 8 cores, so each minute is close
to the CPU time of one run under CI's load.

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
     - 50
     - 200
   * - nuthatch_lo, trim
     - 195 ns, seven codes
     - 4 corners and 10 samples at tt
     - 8
     - 112
   * - nuthatch_lo, startup
     - .noise, then 130 ns
     - 4 corners
     - 7
     - 28
   * - nuthatch_lo, tune
     - 200 ns, eight segments
     - 4 corners
     - 6
     - 24
   * - nuthatch_lo, dac_step
     - 120 ns, core oscillating
     - 4 corners
     - 3
     - 12
   * - nuthatch_lo, bias, comparator_check, dac
     - DC sweep and short transients
     - 4 corners each
     - under 0.3
     - 3
   * - nuthatch_lo, fault bias_startup_branch_removed
     - bias
     - 4 corners
     - under 0.2
     - 1
   * - nuthatch_lo, fault dac_select_tied
     - trim
     - 4 corners
     - 8
     - 32
   * - qvco_core, DRC, LVS and extraction
     - KLayout deck on one thread, Magic and netgen
     - 1
     - 5
     - 5
   * - qvco_core, core
     - 130 ns, two trim settings, extracted core
     - 4 corners
     - 4
     - 16
   * - qvco_core, fault layout_coupling_drain
     - LVS
     - 1
     - 1
     - 1

The total is about 435 CPU-minutes. On 8 cores the four chains hold four cores for about
50 minutes from the start, while the other four take the remaining 200 or so CPU-minutes of rows
in about 50 minutes; the trim fault then adds one wave of about 8 minutes. With about 4 minutes of
set-up (packages, netlists, logic), the schedule gives about 62 minutes. The 60 minutes this CI
must end within are not reached by that arithmetic: the chain alone takes 50 minutes, because the
two calibrations need 840 ns of a deck of about 430 MOS devices at a 5 ps step, and the
mismatch samples of trim (80 CPU-minutes) cannot move to a shorter bench, since the locked row
names the trim figure. The specification aims at 30 minutes; ci_time stays in
``signoff/pending`` with the measured time.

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
