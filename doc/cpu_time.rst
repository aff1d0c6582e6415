CPU time per bench
==================

Each run is one ngspice process on one thread. ``make check`` runs ``signoff run`` on the two
configurations side by side on the 8 cores of a CI machine; within each, the benches start in the
order of the rows, the longest first, and the planted faults run after every row.

Schedule
--------

Written before the full CI run of the circuit with the string DAC, from ``signoff sim`` runs of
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
