# Trim sweep read code 0 during start-up

`make trim-sweep` on commit 2237edf gave 0.510 dB of amplitude imbalance at ss_hot, over the
0.5 dB limit, at code 0 only; its neighbours and code 63 read under 0.40 dB.

Cause: the sweep held code 0 from enable to 60 ns and read it over 54 to 60 ns, 44 to 50 ns
after enable, while the LO amplitude was still rising (start-up takes 37 ns to 90% at ss_hot). A
hand run of the same deck at ss_hot holding code 0 (scratch, not kept) read 0.494 dB at 50 ns,
0.421 at 100 ns and 0.401 at 150 ns, with the I amplitude settling from 0.72 to 0.80 V.

Fix: the sweep holds code 0 for 120 ns. `make trim-sweep` on commit 4a11128 gives 0.407 dB at
code 0 at ss_hot, the largest imbalance of the 64 codes at the four corners.
