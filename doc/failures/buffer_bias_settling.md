# LO start-up held back by the buffer input bias

With all blocks as transistors the tank reached 90% of its amplitude 19 ns after enable, but the
LO at the mixer gates took 61 ns, against the 50 ns limit (startup bench, tt). The buffer inputs are
biased from `vbuf` through 10 kohm feeds, and `vbuf` came from a 19 kohm divider in bias_gen, so the
four buffer gates charged with a time constant of about 35 ns and the buffer tails had no headroom
until then. The divider's PMOS switch also dropped 40 mV, which put `vbuf` at 0.71 V.

Fix: the divider runs at 60 uA (a 5 kohm source) through an 8 um switch. `vbuf` is within 1% at
20 ns after enable and sits at 0.74 V, and the startup bench measures 19.7 ns at tt, 26.3 ns at
ss_cold and 14.3 ns at ff_hot (CI run of commit 4090731). bias_gen takes 45 uA more.
