# Benches out of their half of the band with the extracted core

With the extracted core in every bench, the oscillator runs about 2% lower than the schematic
with its old wire estimate: the trim bench (band 2, vtune 0) moved from 5.43 to 5.45 GHz on the
schematic to 5.33 GHz on the extracted core, at tt and ss_hot. Three benches then fell out of
the part of the band they judge. A scratch copy of the tune bench holding the benches' own band
and control settings (`signoff sim` at the four corners, extracted core, no skew, not kept) gave:

| Setting | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| band 1, -0.2 V (chain, first calibration) | 5.498 | 5.542 | 5.537 | 5.443 |
| band 0, -0.2 V | 5.747 | 5.833 | 5.821 | 5.651 |
| band 0, -0.4 V | 5.608 | 5.699 | 5.680 | 5.512 |
| band 3, +0.2 V (chain_recal, startup) | 5.187 | 5.110 | 5.133 | 5.230 |
| band 2, +0.2 V | 5.396 | 5.343 | 5.366 | 5.413 |

Frequencies in GHz. The chain's first calibration must run in the upper half (5.5 to
5.825 GHz), the recalibration in the lower half (5.15 to 5.5 GHz), and every figure inside the
band. Band 3 now lies wholly under 5.15 GHz at ss_cold (4.84 to 5.10 GHz in the tune bench), while
the four bands together still cover 4.82 to 5.98 GHz at every corner.

Fix: the chain calibrates in band 0 at -0.3 V and chain_recal moves to band 2 at +0.2 V (the
recorded chain_long and chain_ramp follow), and the startup bench runs in band 2 at 0 V, near
5.33 GHz, low in the band.

## At ff_hot_wcs

`make crossings` on commit b95c1b7 ran the trim and dac_step benches at ff_hot_wcs (ff, 1.26 V,
85 C, wcs passives) at 5.1499 and 5.141 GHz, band 2 at vtune 0, under the band, and they printed
no figure. Cause: the wcs capacitors lower the tank's frequency further than the sign-off
corners do, and the two decks had their tuning voltage fixed. Fix (commit 0194cf2): both decks
take the differential tuning voltage as the parameter vtune_diff, 0 at the sign-off corners, and
the crossing ff_hot_wcs sets it to 0.2 V in `crossings/crossings.toml`; the benches then ran at
5.23 GHz and printed every figure (section "Crossings" of the recorded runs).
