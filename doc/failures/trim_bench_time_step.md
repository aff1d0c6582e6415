# Trim bench at a 5 ps gear step: a beat in the detector and the LO read 0.6% low

The trim bench run at the bottom of the band (the recorded run "Trim bench at the bottom of the
band") read the detector at the strobe 0.41, 0.18, 0.36 and 0.55 code from its settled level at
tt, ss_cold, ss_hot and ff_hot, against the quarter code of detector_settling, with the LO at
5.16 to 5.18 GHz.

Cause: the detector records of every trim run at the 5 ps gear step (`.options method=gear`,
`tran 5p 165n 0 5p`) hold a component at 2 f_LO - 10 GHz, 0.3 to 0.8 mV: 0.33 GHz at 5.16 GHz,
0.67 GHz at 5.33 GHz, 0.75 GHz at 5.38 GHz (spectra of the detector over 20 to 44 and 56 to 80 ns,
by hand from the records). Nothing in the circuit runs at 10 GHz; 10 GHz is the twentieth
subharmonic of the 200 GHz step rate, so this is the ripple at 2 f_LO beating with the step. At
the bottom of the band the beat is slow enough (3 ns period) to pass the strobe's 1 ns mean. The
same step reads the LO frequency 0.55% low. Runs with the step halved to 2.5 ps, or with the
trapezoidal method at 5 ps, bring the beat under 0.16 mV and the frequency up by 28 to 31 MHz.

Runs: the deck that `signoff sim signoff/nuthatch_lo.toml trim --corner C --at vtune_diff=V`
composed on commit 0194cf2 (the bottom of the band), or that the CI run of commit a0bc6d2
composed (vtune 0), with only the step or the method changed in the composed deck and ngspice
run by hand in a copy of its folder; the trim bench's post on each record. vtune_diff is -0.35 V,
-0.3 V at ff_hot.

| Corner, vtune_diff | Method and step | Frequency (GHz) | settle_codes | step_mid (deg) | detector gain (mV/deg) | codes 0 / 63 (deg) |
|---|---|---|---|---|---|---|
| tt, -0.35 V | gear 5 ps | 5.158 to 5.163 | 0.407 | 0.347 | 6.428 | 79.93 / 99.55 |
| tt, -0.35 V | gear 2.5 ps | 5.186 to 5.192 | 0.026 | 0.337 | 6.449 | 79.90 / 99.59 |
| tt, -0.35 V | trap 5 ps | 5.186 to 5.192 | 0.051 | 0.343 | 6.442 | 79.88 / 99.61 |
| ss_cold, -0.35 V | gear 5 ps | 5.173 to 5.180 | 0.179 | 0.338 | 5.238 | 79.49 / 99.74 |
| ss_cold, -0.35 V | gear 2.5 ps | 5.201 to 5.208 | 0.022 | 0.344 | 5.229 | 79.45 / 99.78 |
| ss_hot, -0.35 V | gear 5 ps | 5.165 to 5.171 | 0.365 | 0.280 | 5.102 | 82.20 / 96.90 |
| ss_hot, -0.35 V | gear 2.5 ps | 5.194 to 5.200 | 0.057 | 0.243 | 5.107 | 82.15 / 96.94 |
| ff_hot, -0.3 V | gear 5 ps | 5.166 to 5.170 | 0.552 | 0.254 | 6.696 | 81.98 / 97.70 |
| ff_hot, -0.3 V | gear 2.5 ps | 5.194 to 5.198 | 0.058 | 0.260 | 6.699 | 81.95 / 97.74 |
| ff_hot, -0.3 V | trap 5 ps | 5.195 to 5.199 | 0.039 | 0.264 | 6.692 | 81.93 / 97.75 |
| tt, 0 (CI deck) | gear 5 ps (CI) | 5.331 to 5.338 | 0.025 | 0.389 | 6.379 | 78.26 / 101.27 |
| tt, 0 (CI deck) | gear 2.5 ps | 5.362 to 5.368 | 0.005 | 0.395 | 6.384 | 78.22 / 101.31 |
| tt, 0 (CI deck) | trap 5 ps | 5.362 to 5.368 | 0.006 | 0.400 | 6.386 | 78.21 / 101.31 |
| ss_hot, 0 (CI deck) | gear 5 ps (CI) | 5.326 to 5.332 | 0.108 | 0.268 | 5.055 | 81.17 / 97.85 |
| ss_hot, 0 (CI deck) | gear 2.5 ps | 5.357 to 5.363 | 0.056 | 0.270 | 5.068 | 81.10 / 97.95 |

What it means for the rows:

- detector_settling reads high at 5 ps: 0.108 code at ss_hot in CI against 0.056 at 2.5 ps. The
  row is met either way; at the bottom of the band it is met at 2.5 ps (0.058 at most) and missed
  at 5 ps only through the beat.
- The phase rows move by at most 0.1 degree, and the detector gain by at most 0.4%.
- trim_step_mid at tt is 0.389 degree in CI, 0.395 at 2.5 ps and 0.400 with trap at 5 ps: the
  row holds in all three, but the difference between the step sizes (0.006 degree) exceeds a
  tenth of the margin that the time-step study of the chain asks of a chosen step (design review
  T10), and the margin itself is within the spread of the methods. It stays listed in
  `signoff/pending` (trim_step_mid_margin).
- The trim bench's frequencies read about 0.55% low. The other decks with gear at 5 ps
  (trim_sweep, dac_step, calmodel's core run, startup, tune, the core bench, supply) were not run
  at 2.5 ps; with the same method and step they can be expected to read low by a similar amount.
  The chain's decks integrate with trap. At the bottom of the band the benches' band check is
  therefore on the safe side; at the top a bench that printed 5.80 GHz would run near 5.83 GHz.

Not changed in CI: halving the trim bench's step would double its 84 CPU-minutes (CI run of
commit a0bc6d2), and the trapezoidal method at 5 ps, which costs the same, moves trim_step_mid at
tt to 0.400 degree; either change needs a CI run of its own. A wider middle segment of the string
would give trim_step_mid margin under any of the three.
