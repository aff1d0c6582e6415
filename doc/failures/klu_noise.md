# The startup bench gets no noise density with KLU

The CI run of commit f3383f5 set `options = "klu"` for every simulation, to take about 6% off
each run (the factoring time halves; device evaluation, which takes most of a run, is unchanged).
startup_time then had no value at any corner: the startup bench sizes its start-up noise with a
.noise analysis before the transient, and ngspice 45 stops it with "Noise simulation is not (yet)
supported with 'option KLU'", so the deck's noise density and everything after it were void.

Cause: ngspice's .noise analysis runs only on its default Sparse 1.3 solver.

Fix: the startup deck sets `.options sparse` after the configuration's header, so it runs both
its .noise and its transient on Sparse 1.3 as before; every other deck keeps KLU. In the CI run of
commit 6cd4356 startup_time came out at every corner, equal to the runs before KLU (36.9 ns at
ss_hot), and the figures of the KLU decks agree with the runs without it to four digits.
