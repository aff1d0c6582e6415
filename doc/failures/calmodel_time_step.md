# Calibration model run with a longer time step

To shorten calmodel's core run, its 192 ns deck was run at tt with a largest time step of 8 ps
in place of 5 ps (scratch copies of the deck, on the circuit of commit c63d676). The run took
4.5 minutes instead of 6.7, but the I/Q phase at the twelve codes moved by -0.49 to +0.81
degree, growing with the distance of the code from the top of the range: the longer step
changes the trim gain by about 2% of the trim span.

Fix: none at the time step. calmodel keeps the 5 ps step of the trim and chain benches, so the
model is fitted on the same numerical footing as the transistor rows, and the run was shortened
instead, first to 150 ns at eleven codes and then, to keep the preamp fault's last wave short,
to 111 ns at nine codes (8 ns after a move of up to 11 codes, 13 ns after the jump from 63 to
24).
