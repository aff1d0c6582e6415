# The recalibration bench starts late in CI

The CI run of commit 0979df6 took 96 minutes and that of commit c804bd9 69 minutes, against the
60 that CI must end within. In both, chain_recal, as long as the chain, started late: 48
minutes in with 8 jobs (0979df6), 26 minutes in with 32 jobs (c804bd9), and in the second it
ended the rows at 63 minutes although the rows come to about 48 minutes of 8 cores
(doc/cpu_time.rst, "Measured").

Cause: signoff starts the runs in the order of the rows, the specification's table first. The
recalibration rows are the project's own, so their bench queues behind every bench of the locked
table: chain, calmodel, sar_flow, sar_bench, trim, startup, bias and tune. Putting the
recalibration rows in a file of their own, included ahead of the table, does not change that: a
first CI run of commit b7685ab started the chain and calmodel first and was stopped after 7
minutes (a scratch configuration without a locked table had taken the included file's rows
first, which is why it was tried). Four jobs a core brought the start forward from 48 to 26
minutes, not to the first minute, and stretched the calmodel and trim runs by up to six.

Fix: one chain bench, a command bench (benches/chain.py) that starts the first-calibration and
the recalibration decks side by side in each of its runs, two ngspice processes, and prints the
figures of both posts; the recalibration rows read that bench, so both decks start in the first
minute. `make check` gives signoff one job a core instead of four, and the configurations use the KLU solver. A run of the new bench at tt
and ss_hot (`signoff sim`, the two corners side by side, four processes) gave the figures of the
CI run of commit c804bd9 to the last printed digit (0.167 and 0.274 degree after the first
calibration, 0.506 and 0.221 after the recalibration) in about 19 minutes.

Result: in the CI run of commit 6cd4356 the recalibration started in the first minute and its
figures agree with the earlier runs to four digits, but CI still took 69 minutes: the runs need
more CPU time than the 8 cores give in 60 minutes with the faults after the rows
(doc/cpu_time.rst, "Measured"). ci_time stays in signoff/pending.
A first try at the fix gave signoff 16 jobs: with the chain's two processes a run, about 20
processes shared the 8 cores for 40 minutes, each run took 1.4 to 1.5 times its CPU time, and the
CI run of commit 652f083 was stopped on course for about 70 minutes. One job a core keeps about
13 processes on the cores while the chain runs.
