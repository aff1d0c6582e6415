CPU time per bench
==================

Each run is one ngspice process on one thread. The times below are the wall times of single runs
in the CI run of commit 222e3fa (``.ci/run`` on a clean clone with an empty HOME, 8 cores, up to 8
runs at once), taken from the start and end of each run's folder. With every core busy they are
close to the CPU time of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - tt
     - ss_cold
     - ff_hot
   * - bias
     - 2.2 us, enable step and supply ramp
     - 7 s
     - 9 s
     - 7 s
   * - startup
     - .noise, then 130 ns
     - 4.7 min
     - 4.8 min
     - 5.3 min
   * - tune
     - 200 ns, eight segments
     - 3.9 min
     - 3.5 min
     - 3.6 min
   * - trim
     - 210 ns, seven codes
     - 4.6 min
     - 4.7 min
     - 4.7 min
   * - trim, ten mismatch samples at tt
     - 210 ns each
     - 4.7 to 5.1 min each
     -
     -
   * - chain
     - 510 ns with the logic co-simulated
     - 19.9 min
     - 18.3 min
     - 18.6 min
   * - chain_recal
     - 900 ns, two calibrations
     - 32.4 min
     -
     -
   * - comparator_check
     - 360 ns, five strobes
     - 5 s
     - 4 s
     - 4 s
   * - planted faults
     - bias at three corners, chain at tt
     - 7 s (bias), 19.3 min (chain)
     - 6 s
     - 6 s

Outside CI: ``make dac-step`` (60 ns at ss_cold) takes about 8 s, and ``make chain-ramp`` (2.35 us
of the whole chain through the supply ramp at tt) took 54 CPU-minutes in a ``signoff sim`` run at tt
on the files of commit 4d1c37f, with CI running beside it. Put into CI, it would lengthen the row phase by
about 20 minutes.

The whole CI run of commit 222e3fa took 62 minutes (3694 s) and about 198 CPU-minutes of
simulation: 42 minutes for the specification rows, whose longest path is the first wave of
startup, tune and trim runs (about 10 minutes) followed by chain_recal, then 19 minutes for the
planted faults, whose chain at tt runs after the rows. The architecture's budget was about 180
CPU-minutes and 25 minutes of CI on 8 cores; the CPU total is near it, the wall time is not,
because the faults start only when every row is done.

The first cut took about 2 hours of CI (the run of commit 4090731): about 420 CPU-minutes, with
each chain near 50 minutes. The DAC trees, the bias mirror arrays and the comparator's preamp
arrays held about half of the 660 MOS devices of the chain deck; the R-2R ladders and kit devices
with m = N took it to about 320, and the chain to about 19 minutes (design note "Resistor-string
DAC too costly to simulate"). A shorter chain record is not possible (the calibration takes
345 ns).
