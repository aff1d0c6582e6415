# Trim bench too close to the band edge

The trim bench ran in band 3 with vtune_p - vtune_n = +0.2 V, 5.19 to 5.21 GHz at ss_cold. The
tune bench shows why that was close: at ss_cold band 3 reaches only 5.196 GHz at the top of the
control range, so the bench sat at its ceiling, 40 to 60 MHz above the band edge. In the CI run of
commit 2237edf the planted fault dac_select_tied, which shorts two taps of the string and pulls
both trim voltages, moved the ss_cold run to 5.135 GHz; the bench refused its figures there, as
it must outside the band, and the fault counted as no catch.

Fix: the trim bench runs in band 2 with vtune at 0, near the middle of that band's range at every
corner (5.11 to 5.57 GHz at tt, 5.15 to 5.50 at ss_cold in the same CI run's tune bench), which
is still the lower part of the U-NII band. startup and the chain's second calibration stay in
band 3 at +0.2 V, where nothing pulls the trim to its ends.

The same edge caught the dac_step bench: `make crossings` (commit 2237edf) ran it in band 3 at
5.062 GHz at ff, 1.26 V, 85 C with wcs capacitors, and it printed no figure. It now runs in band 2
with vtune at 0, as the trim bench: 5.24 GHz there (`signoff sim` on commit 4a7848f) and 5.42 to
5.47 GHz at the four corners (CI run of commit b86b388).
