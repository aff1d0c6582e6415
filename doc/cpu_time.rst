CPU time per bench
==================

Each run is one ngspice process on one thread, and each chain run two. ``make check`` runs ``signoff run`` on the two
configurations side by side on the 8 cores of a CI machine; within each, the benches start in the
order of the rows, the longest first, and the planted faults run after every row.

Schedule
--------

Before the CI runs of the commits that restate the datasheet's skew, power and noise text and
record the first of those runs: both change documents only since commit 07961ba. Its circuit,
decks and order are those of commit a0bc6d2, and its posts differ only by a refactor of the
detector mean that gives the same figures. The workload is therefore that of the runs of commits
a0bc6d2 and dc2898f (354 to 384 CPU-minutes, section "Measured"), in the same order. The run of
commit 07961ba took 44.9 minutes (05:35:49 to 06:20:45, its CPU time not sampled), so each run is
expected to take 45 to 52 minutes.

Before the CI run of the graded trim string, the detector at 0.2 V and the preamp fault on the
comparator bench (commits d89c230, 93a172c and the commit that moves the fault): neither circuit
change adds a device. The string keeps its 64 units, now of four widths, and the detector's feed
capacitors and RDET change size only, so the rows' workload is that of the CI run of commit
6cd4356 (section "Measured"): about 436 CPU-minutes without that run's preamp fault, the rows
ending about 59 minutes in. The planted fault preamp_input_shrunk is now caught by
comparator_resolves (the comparator bench, about 5 s a corner, four corners; a hand run of the
patched netlist at tt gave resolves = 0) in place of residual_phase, whose four calmodel runs
took 12 to 18 CPU-minutes in two waves after the rows, 8 to 10 minutes of the 69. The faults
should now end within about 2 minutes of the rows, so about 61 minutes in all against the 60 that
CI must end within. The order is unchanged: one job a core, the chain bench's two decks first, the
planted faults after every row, qvco_core beside it. The schedule below, written before the run
of commit f3383f5, still gives the runs and their order, except for the preamp fault's row; the
measured CPU time of this run is added under "Measured".

Written before the full CI run of the chain as a command bench (``benches/chain.py``) with the
KLU solver and one job a core. Each of the chain's four runs starts the first-calibration deck
and the recalibration deck side by side, two ngspice processes, and the recalibration rows read
its figures, so both decks start in the first minute. ``make check`` gives signoff one job a core
(8 on 8 cores), and both configurations set ``options = "klu"``: on a 30 ns slice of the chain at
tt, KLU took the same 7,057 time points and 17,606 iterations in 58.7 s against 62.4 s
(factoring 2.8 s against 5.8 s; loading the devices takes 51 s of either). The startup bench
keeps Sparse 1.3 (``.options sparse`` in its deck), since ngspice runs no .noise with KLU. Minutes are CPU
minutes of single runs on this machine with no more runs than cores, without KLU, as in the
schedule before: the two chain decks from the trapezoidal runs at the four corners (``signoff
sim``, eight side by side, 17.1 to 19.2 minutes, section "Integration method of the co-simulated
decks"), calmodel from its last samples in the CI run of commit 0979df6 (4.2 minutes), trim from
a 60 ns slice at tt (121 s, so about 5.5 minutes for 165 ns), the others from that CI run. The
circuit and its device count are those of the CI run of commit c804bd9.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Record
     - Runs
     - Minutes each
     - CPU-minutes
   * - nuthatch_lo, chain
     - two decks side by side: 420 ns first calibration and 465 ns channel move, 20 ns en
       pulse and recalibration, logic co-simulated, trapezoidal
     - 4 corners, two processes each
     - 18.5
     - 148
   * - nuthatch_lo, calmodel
     - 111 ns core run at nine codes, comparator bisection, model fit, two model runs
     - 4 corners and 10 samples at tt
     - 4.3
     - 60
   * - nuthatch_lo, trim
     - 165 ns, seven codes
     - 4 corners and 10 samples at tt
     - 5.5
     - 77
   * - nuthatch_lo, startup, tune, dac_step
     - .noise then 130 ns; 200 ns; 120 ns
     - 4 corners each
     - 6.5, 5.5, 3.3
     - 61
   * - nuthatch_lo, sar_flow, sar_bench, bias, comparator_check, dac
     - stock flow on one thread, Icarus, DC sweeps and short transients
     - 1, 1, then 4 corners each
     - 1.3, then under 0.3
     - 4
   * - nuthatch_lo, fault preamp_input_shrunk
     - calmodel, residual_phase only
     - 4 corners, in two waves of two jobs
     - 4.3
     - 17
   * - nuthatch_lo, faults bias_startup_branch_removed, dac_select_tied, sar_trial_kept
     - bias, dac, sar_bench
     - 4 corners, 4 corners, 1
     - under 0.3
     - 2
   * - qvco_core, DRC, LVS, extraction, core bench and the layout fault
     - 130 ns core runs on the extracted core
     - 4 corners
     - 4
     - 18

The rows of both configurations come to about 368 CPU-minutes and the faults to 19 more, 387 in
all, about 364 with KLU's 6%. On 8 cores that is at least 46 minutes. A processor-sharing model
of signoff's order (the runs start in the order of the rows, the specification's table first, at
most 8 at a time; the planted faults after every row, two jobs each; qvco_core beside it, its
DRC, LVS and extraction on one process for the first few minutes) gives, with every process at
full speed while there are no more than 8, about 44 minutes to the end of the rows and 52 in all:
the preamp fault's four calmodel runs take two waves of two jobs after the rows. With the cost
of sharing that the stopped CI run of commit 652f083 showed (CPU time per run 1 + 0.33 (n/8 - 1)
times the schedule's with n processes on the 8 cores) the model gives about 50 minutes to the end
of the rows and 58 in all, with 16 jobs 71. The chain runs keep about 13 processes on the cores
for their first 30 minutes.

The CI run of commit f3383f5 (this schedule, with KLU also in the startup deck) measured more:
412 CPU-minutes of simulation in all (chain 161, trim 87, calmodel 70, startup 29, tune 24,
dac_step 14, the preamp fault 12, qvco_core's core runs 12), the rows ending 54 minutes in and the
faults about 8 minutes later (section "Measured"). The same model with those CPU times gives 64
minutes. This run, with the startup deck back on Sparse 1.3 and nothing else changed, is
therefore expected to take about 62 to 64 minutes, over the 60 that CI must end within and the 45
aimed at. The 412 CPU-minutes alone need 52 minutes of 8 fully used cores, and the preamp fault's
two waves of calmodel after the rows add 8, so with one job a core no order of these runs brings CI under 60 minutes
on 8 cores; ci_time stays in ``signoff/pending`` with the measured time. On 2 cores the 412
CPU-minutes take about 3.4 hours.

Integration method of the co-simulated decks
--------------------------------------------

The chain and chain_recal decks co-simulate sar_cal through d_cosim, and with gear integration
ngspice rejects about one time point in six in them (design note "Co-simulated decks cost a
third more with the gear method"). Both decks were run with ``.options method=trap reltol=1e-3``
at the same 5 ps step at the four corners (``signoff sim`` on a scratch clone of commit
cb90898, extracted core, eight runs side by side), and at 2.5 ps as references with gear and
with trap (the CI run folders with only the method and step changed, ngspice run by hand, the
posts of the project on their records). Gear at 5 ps is the CI run of commit 0979df6. Phase
errors in degrees; the final code in brackets.

.. list-table::
   :header-rows: 1

   * - Deck, corner, figure
     - gear 2.5 ps (reference)
     - trap 2.5 ps
     - trap 5 ps
     - gear 5 ps
   * - chain, tt, after calibration
     - 0.167 (43)
     -
     - 0.167 (43)
     - 0.222 (43)
   * - chain, tt, before calibration
     - 5.062
     -
     - 5.063
     - 5.009
   * - chain, ss_hot, after calibration
     - 0.280 (53)
     - 0.272 (53)
     - 0.274 (53)
     - 0.099 (54)
   * - chain, ss_hot, before calibration
     - 6.823
     - 6.820
     - 6.816
     - 6.725
   * - chain, ff_hot, after calibration
     - 0.240 (46)
     -
     - 0.234 (46)
     - 0.336 (46)
   * - chain_recal, tt, after recalibration
     - 0.509
     - 0.506
     - 0.506
     - 0.071
   * - chain_recal, tt, lowest LO amplitude (V)
     - 0.9637
     - 0.9640
     - 0.9639
     - 0.9635

At the other corners trap at 5 ps gave 0.258 (ss_cold) after calibration and 0.186, 0.221 and
0.262 degree after recalibration (ss_cold, ss_hot, ff_hot), against 0.292, 0.244, 0.271 and 0.370
with gear at 5 ps; t_done and the power moved by under 0.01 ns and 0.01 mW, and the recalibration's
LO amplitude by under 3 mV. Trap at 5 ps lies within 0.006 degree of the gear 2.5 ps reference
in every case run, inside the tolerance of a tenth of the smallest margin (0.116 degree after
calibration, 0.113 after recalibration). Gear at 5 ps does not: it landed one code away at
ss_hot and read the recalibration at tt 0.44 degree low, so the figures of the chain rows in the
CI runs before this change carry that error (all inside their limits). Its error before
calibration was the 0.05 to 0.1 degree low reading that the step study above found.

The trapezoidal runs took 17.1 to 19.2 minutes (chain 1028 to 1152 s, chain_recal 1042 to 1139
s, eight side by side on the 8 cores) against 23 to 40 minutes with gear in the CI run of commit
0979df6, which shared the cores with more runs. None stopped on a time step. The decks without
co-simulation keep gear: their steps are set by the 5 ps maximum and the noise breakpoints, with
no rejected points, so trap gains nothing there (tune at tt, 45 ns: 13,805 points with either).

Measured
--------

The CI run of commit 6fc84e9 (the schedule above, documents changed since 07961ba) ended green in
62.9 minutes (13:28:35 to 14:31:26), ``.ci/run`` on a clean clone with an empty HOME. Beside
it ran only the sampling script and a few seconds of file listing and search, no simulation. The
rows of nuthatch_lo took 61.3 minutes (3675 s) and its faults 64 s; qvco_core passed beside it
(its rows 402 s). The table of rows printed by ``doc/plot_datasheet.py --rows`` from this run
equals that of commit a0bc6d2 line for line. CPU time, sampled as below:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
   * - chain, both decks
     - 4 corners, two processes each
     - 175
   * - trim
     - 4 corners and 10 samples at tt
     - 99
   * - calmodel
     - 4 corners and 10 samples at tt
     - 77
   * - startup
     - 4 corners
     - 48
   * - tune
     - 4 corners
     - 34
   * - dac_step
     - 4 corners
     - 16
   * - qvco_core core bench
     - 4 corners
     - 13
   * - dac, bias, comparator_check, the five faults, sar_flow, DRC, LVS, extraction and make
     -
     - about 6

467 CPU-minutes in all, 58 minutes of 8 fully used cores, against 354 and 384 for the same work
in the runs of commits dc2898f and a0bc6d2. Every bench took more CPU time than in the run of
commit a0bc6d2 for the same figures, by 14% (dac_step) to 41% (startup), so the machine ran
slower per core than in those runs; the cause was not traced. This run misses the 60 minutes
that CI must end within.

The CI run of commit dc2898f (documents and the pending list changed since a0bc6d2, nothing
that runs) ended green in 48.1 minutes (04:41:39 to 05:29:42), ``.ci/run`` on a clean clone with
an empty HOME and no other work on the machine. The rows of nuthatch_lo took 47.3 minutes
(2840 s) and its faults 32 s; qvco_core passed beside it (its rows 289 s). Every figure of the
specification's table equals that of the run of commit a0bc6d2. Sampled as below: 354
CPU-minutes (chain 133, trim 82, calmodel 59, startup 34, tune 23, dac_step 13, qvco_core's core
bench 9, the rest about 3), 30 fewer than the run before on the same work; the spread between
runs of one workload is therefore about 8%.

The CI run of commit a0bc6d2 (the schedule above: the graded string, the detector at 0.2 V, the
preamp fault on the comparator bench) ended green in 51.6 minutes (03:06:45 to 03:58:22),
``.ci/run`` on a clean clone with an empty HOME; beside it ran only a few seconds of Python
reading earlier records, no simulation. The rows of nuthatch_lo took 50.7 minutes (3044 s) and its faults 39 s, all four in one wave;
qvco_core passed beside it (its rows 317 s). The schedule had expected about 61 minutes. Moving
the preamp fault to the comparator bench removed the 8 to 10 minutes of calmodel runs after the
rows, as planned, and the rows themselves ended 8 minutes sooner than in the run of commit
6cd4356, with fewer CPU-minutes per run. CPU-minutes of each bench, from /proc sampled every 10 s by a script outside the project
(processes shorter than 10 s are missed, so the small benches read low):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
   * - chain, both decks
     - 4 corners, two processes each
     - 148
   * - trim
     - 4 corners and 10 samples at tt
     - 84
   * - calmodel
     - 4 corners and 10 samples at tt
     - 65
   * - startup
     - 4 corners
     - 34
   * - tune
     - 4 corners
     - 27
   * - dac_step
     - 4 corners
     - 14
   * - qvco_core core bench
     - 4 corners
     - 10
   * - dac, bias, comparator_check, the five faults, sar_flow, DRC, LVS and extraction
     -
     - about 3

384 CPU-minutes in all, 48 minutes of 8 fully used cores, against 454 in the run of commit
6cd4356 with the same rows; the difference lies in every long bench (chain 148 against 166,
trim 84 against 99, calmodel 65 against 72) and was not traced further. ci_time stays in
``signoff/pending``: 51.6 minutes is within the 60 that CI must end within but over the 45 aimed
at and the specification's 30. On 2 cores the 384 CPU-minutes take about 3.2 hours.

The CI run of commit 6cd4356 (the schedule above, the startup deck on Sparse 1.3) ended green in
69.0 minutes (17:29:12 to 18:38:11), ``.ci/run`` on a clean clone with an empty HOME; beside it
ran only light work of other processes (xschem netlisting and PNG rendering of schematics, no
simulation). The rows of nuthatch_lo took 59 minutes (3542 s) and its faults 9.8 (585 s);
qvco_core passed beside it (its rows 413 s). The recalibration started in the first minute, as
intended, but the runs took more CPU time than in the run of commit f3383f5: 454 CPU-minutes in
all (chain 166, trim 99, calmodel 72, startup 39, tune 29, the preamp fault 18, dac_step 16,
qvco_core's core runs 13). Every figure agrees with the run of commit c804bd9 to four digits. So
the CI time is 63 to 69 minutes over three runs of this workload, against 60, and ci_time stays
in ``signoff/pending``: the runs need about 52 to 57 minutes of 8 fully used cores, and the
preamp fault's two waves of calmodel add 8 to 10 after the rows.

The CI run of commit f3383f5 (the chain as a command bench, KLU in both configurations, 8 jobs),
``.ci/run`` on a clean clone with an empty HOME and nothing else running, took 64.3 minutes
(16:23:31 to 17:27:47) and failed: the startup bench runs .noise before its transient, and
ngspice runs no .noise with KLU, so startup_time had no value at any corner. Every other figure
came out; those of the chain, calmodel and bias agree with the run of commit c804bd9 (without
KLU) to within 0.00014 degree, 0.001 degree before calibration and 1e-5 ns. The rows of
nuthatch_lo took 54 minutes (3248 s) and its faults 10 (593 s, the preamp fault's four calmodel
runs in two waves of two jobs, on about two busy cores); qvco_core passed beside it (its rows
395 s). Over the rows the cores were 7.6 busy cores on average until the 51st minute. CPU-minutes of
each bench, from /proc sampled every 10 s by a script outside the project:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
   * - chain (two decks a run)
     - 4 corners
     - 161
   * - trim
     - 4 corners and 10 samples
     - 87
   * - calmodel
     - 4 corners and 10 samples
     - 70
   * - startup (transients after the failed .noise)
     - 4 corners
     - 29
   * - tune
     - 4 corners
     - 24
   * - dac_step
     - 4 corners
     - 14
   * - fault preamp_input_shrunk (calmodel)
     - 4 corners
     - 12
   * - qvco_core core bench
     - 4 corners
     - 12
   * - dac, bias, comparator_check, sar_flow, the other faults, DRC and LVS
     -
     - about 3

A CI run of commit 652f083 (the chain as a command bench, 16 jobs, no KLU), ``.ci/run`` on a
clean clone with an empty HOME and nothing else running, was stopped 44 minutes after its rows
began, when it was heading for about 70 minutes. The eight chain processes, calmodel's runs and
then trim's kept about 20 processes on the 8 cores for the first 40 minutes, and each run took
more CPU time than alone: calmodel's core run 5.6 to 6.1 CPU-minutes against about 4.1, each trim
run 7.8 to 8.5 against 5.5, and the chain decks 17 CPU-minutes each at 44 minutes, not yet done,
against 18.5 in all when eight ran side by side. CPU times are from /proc, sampled every 10 s by a
script outside the project. A larger step is no way out for the chain: with trap at 10 ps the
chain at ss_hot took 78,649 time points against about 99,500 at 5 ps but as long, 18.5 minutes,
and moved the error after calibration from 0.274 to 0.293 degree (``signoff sim`` of a scratch
clone, the four corners side by side, stopped after the first ended).


The CI run of commit c804bd9 (trapezoidal chain decks, four jobs a core) ended green in 69.3
minutes (09:23:19 to 10:32:34), ``.ci/run`` on a clean clone with an empty HOME and nothing else
running. The rows of nuthatch_lo took 63.6 minutes (3815 s) and its faults 5.5 minutes (329 s,
the preamp fault's calmodel runs in one wave); qvco_core passed beside it (its rows 795 s).
That misses the 60 minutes that CI must end within; the schedule's model had given about 54.
Start and wall minutes of each run, from its folder (minutes after the rows began):

.. list-table::
   :header-rows: 1

   * - Bench
     - Started
     - Wall minutes
     - Sum of wall minutes
   * - chain, four corners
     - 0
     - 56 to 57
     - 226
   * - chain_recal, four corners
     - 26
     - 35 to 37
     - 145
   * - calmodel, four corners and ten samples
     - 0
     - up to 26
     - 349
   * - trim, four corners and ten samples
     - 0 to 7
     - up to 34
     - 470
   * - startup, tune, dac_step
     - 24 to 33
     - up to 26, 22, 13
     - 101, 87, 47

With 32 to 36 runs sharing the 8 cores for the first 25 minutes, calmodel and trim runs
stretched by up to six against the model's four (their CPU minutes were set low, or the sharing
costs more than it should), so chain_recal started only when the first of them had ended,
26 minutes in (the model: 20), and then needed its 18.5 CPU-minutes with the
chains and startup beside it, so it ended the rows at 63 minutes. The ordering, not the CPU,
sets the time: 387 CPU-minutes need about 48 minutes of 8 cores, and the locked table's rows
keep the project's chain_recal behind the calmodel and trim runs. What would bring CI under 60
minutes is a start for the recalibration at the first minute: for example one chain bench, a
command bench that runs the first-calibration and the recalibration decks side by side in each
run and prints the figures of both, with the recalibration rows reading the chain bench, and
fewer jobs a core. Not done here.


The CI run of commit 0979df6 (the drawn core in every bench, the chain split in two) ended green in
96 minutes (02:43 to 04:20), ``.ci/run`` on a clean clone with an empty HOME. The rows of
nuthatch_lo took 85 minutes (5090 s) and its faults 10 minutes (609 s); qvco_core passed beside
it (its rows 428 s). For the first 22 minutes four scratch simulations ran beside CI, so twelve
processes shared the eight cores, and the four chain runs, which started then, took 33 to 40
minutes. chain_recal started only 48 minutes in: its rows are the project's own, and signoff
starts the runs in the order of the rows, the locked file's first, so it waited behind calmodel,
trim, startup, tune, dac_step and the short benches. Wall minutes of each run, from its folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - 39
     - 40
     - 33
     - 34
   * - chain_recal
     - 34
     - 27
     - 23
     - 34
   * - trim (samples 6 each)
     - 5
     - 6
     - 5
     - 6
   * - startup
     - 8
     - 8
     - 8
     - 8
   * - tune
     - 7
     - 7
     - 6
     - 7
   * - dac_step
     - 4
     - 4
     - 4
     - 4

With no other load the schedule's 476 CPU-minutes still need about 60 minutes on 8 cores, and
chain_recal's late start adds about 25. What would bring CI under 60 minutes is less CPU in the
two chain decks (each takes about 120,000 time points of about 14 ms) and a start for
chain_recal in the first wave; neither is done here.


The CI run of commit a64370b (calmodel's 111 ns core run) ended green in 67.0 minutes (17:58 to
19:05, 4021 s), ``.ci/run`` on a clean clone with an empty HOME and nothing else running. The
rows of nuthatch_lo took 59.3 minutes (3557 s), its faults 7.5 minutes (450 s); qvco_core ended
OPEN beside it. The host ran slower than in the run of commit 145413b below: the chain bench,
unchanged between the two commits and giving the same figures to five digits, took 50 to 57
minutes a corner against 37 to 43, and calmodel's 111 ns runs took as long as the 150 ns runs
had. The schedule above assumed the host of the earlier run; this run misses the 60 minutes that
CI must end within, and ci_time in ``signoff/pending`` gives both times.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - 56.8 min
     - 54.7 min
     - 49.8 min
     - 56.9 min
   * - calmodel (111 ns)
     - 7.2 min (samples 5.0 to 5.4)
     - 6.6 min
     - 6.7 min
     - 7.1 min
   * - trim
     - 7.2 min
     - 6.4 min
     -
     -
   * - startup
     - 7.7 min
     - 7.2 min
     - 7.2 min
     - 7.7 min
   * - tune
     - 5.5 min
     - 5.3 min
     - 5.0 min
     - 5.2 min
   * - dac_step
     - 3.0 min
     -
     -
     -
   * - faults
     - 7.5 min, the preamp fault's two waves of two calmodel runs
     -
     -
     -


Before that, the CI run of commit 145413b (the calibration model with a 150 ns core run, the logic's bench
and flow, the 165 ns trim bench) ended green in 58.5 minutes (16:27 to 17:26, 3507 s), ``.ci/run``
on a clean clone with an empty HOME on a quiet machine. The rows of nuthatch_lo took 47.6
minutes (2855 s), its faults 10.6 minutes (639 s); qvco_core ended OPEN beside it. The preamp
fault ran with two cores (``-j 2``, one share of four faults), so its four calmodel runs took
two waves of about 5.3 minutes. That wave is why the core run of calmodel was cut from 150 to
111 ns for the next run. Wall time of each run from its folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - 43.0 min
     - 39.7 min
     - 36.6 min
     - 43.0 min
   * - calmodel (150 ns)
     - 6.5 min (samples 5.1 to 5.5)
     - 6.0 min
     - 5.9 min
     - 6.5 min
   * - trim (165 ns)
     - 5.2 min (samples 4.7 to 5.4)
     - 4.9 min
     - 4.5 min
     - 4.8 min
   * - startup
     - 6.4 min
     - 5.9 min
     - 6.1 min
     - 6.4 min
   * - tune
     - 4.9 min
     - 4.9 min
     - 4.6 min
     - 5.0 min
   * - dac_step
     - 2.7 min
     - 2.6 min
     - 2.6 min
     - 2.7 min
   * - sar_flow, sar_bench
     - 1.3 min, 1 s
     -
     -
     -
   * - bias, comparator_check, dac
     - under 0.2 min each
     -
     -
     -
   * - fault preamp_input_shrunk (calmodel)
     - 5.3 min (tt and ss_cold, then ss_hot and ff_hot)
     -
     -
     -
   * - faults bias, dac_select_tied, sar_trial_kept
     - 13 s, 19 s, under 1 s
     -
     -
     -

The earlier runs follow.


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
