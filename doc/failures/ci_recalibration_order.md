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

Fix: not built. The way left open is one chain bench, a command bench that runs the
first-calibration and recalibration decks side by side in each of its runs and prints the
figures of both, with the recalibration rows reading that bench, so that both start in the first
minute; then fewer jobs a core. ci_time stays in signoff/pending.
