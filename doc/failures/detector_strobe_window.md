# Detector reading at the strobe took in part of the LO ripple

`make crossings` on commit b95c1b7 gave 0.260 code for the trim bench's settle_codes at
ff_hot_low (ff, 1.14 V, 85 C, bcs passives), against the quarter code of detector_settling. The
detector record there had settled 10 ns after the move: its means over 2 ns bins from 58 to
80 ns stay within -26.5 to -25.6 mV, and over 0.5 ns bins they swing by 1.5 mV with no trend.

Cause: the trim bench's post read the detector as the plain mean of the samples over a fixed
window, 1 ns about the strobe and 2 ns at the end of each code. The detector output carries a
ripple at twice the LO frequency that its RC filter leaves at 8.1 mV peak to peak (70 to 80 ns
at ff_hot_low), and 1 ns at 5.38 GHz
holds 5.38 LO periods, so part of a ripple period stays in the mean, and where it falls depends
on the LO frequency. The samples are also unevenly spaced where ngspice shortens its step, which
weights those points more. The figure was in part the ripple, not the settling.

Fix: `mean_over_periods` (`measurement/waveform.py`) takes the time-weighted mean over the whole
number of LO periods nearest to the window, at the frequency that the bench measures in that
code's segment, and the trim bench's post reads the detector with it (at the strobe and at the
end of each code). A test in `tests/test_waveform.py` holds it to a ripple on unevenly spaced
samples. The bench itself is unchanged.

The post run again on the same records (no new simulation):

| Record | settle_codes before | after | detector gain before | after (mV/deg) |
|---|---|---|---|---|
| crossing ff_hot_low, commit b95c1b7 | 0.260 | 0.098 | 5.811 | 5.811 |
| crossing ss_cold_bcs | 0.022 | 0.015 | 5.410 | 5.411 |
| crossing ss_hot_bcs | 0.009 | 0.029 | 5.110 | 5.109 |
| tt, `signoff sim` of commit b95c1b7 | 0.116 | 0.025 | 6.370 | 6.379 |
| ff_hot, `signoff sim` of commit b95c1b7 | 0.041 | 0.015 | 6.673 | 6.678 |

The gain moves by at most 0.15%, since its levels are means of 2 ns windows 25 mV apart; the
settling reading, a difference of two levels less than a millivolt apart, is what the ripple
disturbed. The comparator sees the detector through its preamplifier, whose outputs sit on
51.5 kohm loads and cannot follow a ripple near 11 GHz, so the mean over whole periods stands for
the level it decides on. The bench at ff_hot_wcs was run again with the mended post (section
"Crossings" of the recorded runs).
