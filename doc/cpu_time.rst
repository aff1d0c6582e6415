CPU time per bench
==================

Each run is one ngspice process on one thread. The times below are the wall times of single runs
in the CI run of commit 4090731 of the first-cut circuit (``signoff run signoff/nuthatch_lo.toml`` on a clean
clone, 8 cores, up to 8 runs at once), taken from the start and end of each run's folder. With
every core busy they are close to the CPU time of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - tt
     - ss_cold
     - ff_hot
   * - bias
     - 2.2 us, enable step and supply ramp
     - 12 s
     - 10 s
     - 9 s
   * - startup
     - .noise, then 130 ns
     - 12.6 min
     - 12.7 min
     - 12.7 min
   * - tune
     - 200 ns, eight segments
     - 9.9 min
     - 9.5 min
     - 9.6 min
   * - trim
     - 210 ns, seven codes
     - 11.8 min
     - 11.4 min
     - 12.0 min
   * - trim, ten mismatch samples at tt
     - 210 ns each
     - 11.2 to 13.8 min each
     -
     -
   * - chain
     - 510 ns with the logic co-simulated
     - 50 min (three at once)
     -
     -
   * - dac_step
     - 60 ns (``make dac-step``, alone)
     -
     - 8 s
     -

The architecture's budget was about 180 CPU-minutes and 25 minutes of CI. The CI run of commit 4090731 took
about 2 hours: about 420 CPU-minutes of simulation, with the chain at three corners and its
planted fault (another chain at tt) as the longest path. The chain is four times its budget of
12 minutes because the DAC trees and the bias mirrors add about 500 devices to the QVCO path, and
every device is evaluated at each 2 to 5 ps step. A shorter chain record is not possible (the
calibration takes 345 ns); the DAC and bias device counts are the place to cut.
