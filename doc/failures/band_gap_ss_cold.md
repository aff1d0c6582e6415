# Gaps between bands at ss_cold

With band capacitors of 0.19 and 0.38 pF per tank node the four bands covered 4.70 to 6.27 GHz at
tt, but at ss_cold the MOS varactors lose part of their swing over the control range and each band
narrowed to about 7%. Band 1 ended at 5.723 GHz and band 0 began at 5.770 GHz, so the contiguous
range around 5.5 GHz was only 5.33 to 5.72 GHz and both tuning rows failed (tune bench, CI run of
commit 4090731, ss_cold).

Fix: band capacitors of 0.15 and 0.31 pF (10.1 and 14.3 um squares). At ss_cold the bands now
overlap by 40 to 70 MHz and cover 4.90 to 6.30 GHz; at ff_hot they cover 4.88 to 6.27 GHz
(`signoff sim` of the tune bench, schematic, at each of the two corners).
