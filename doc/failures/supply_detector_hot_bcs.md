# Supply detector trips above the minimum supply when hot

`make crossings` (the bias bench at ss, 1.14 V, 85 C with bcs passives, on commit d7684fe) left
`bias_ok` low at the end of the record: it rose during start-up and fell again, so the SAR would
have stayed in reset and never calibrated.

Cause: bias_gen's supply detector trips when vdd exceeds sup_ref (a mirror current into RSUP)
plus the Vsg of MSC. Hand runs of bias_gen alone on a 0 to 1.3 V ramp (scratch decks, not kept)
put the threshold at 1.047 V at tt, 1.090 at ss_cold, 1.131 at ss_hot, 1.024 at ff_hot, and at
the crossings 1.113 (ss, -20 C, bcs), 1.171 (ss, 85 C, bcs) and 0.987 V (ff, 85 C, wcs). The Vsg
of MSC spans 0.32 to 0.56 V over process and temperature, and sup_ref rises with temperature
and with lower (bcs) resistance, so the slow, hot, low-resistance case lands above the 1.14 V
minimum supply, and the ss_hot sign-off corner kept only 9 mV.

Fix: RSUP from 382 to 355 um. The same hand runs give 0.988 V at tt, 1.037 ss_cold, 1.062
ss_hot, 0.955 ff_hot, 1.057 and 1.098 at the ss crossings and 0.921 at ff, 85 C, wcs: at least
42 mV under the minimum supply everywhere. The bias bench now prints the threshold it sees on
its supply ramp (ok_threshold_v; 0.991 V at tt, 1.065 at ss_hot and 1.100 at the ss, 85 C, bcs
crossing, `signoff sim` runs of the bias bench on commit 5e970a8; the CI run of commit b86b388
gives the same 0.991 V at tt and 1.065 V at ss_hot). The spread of about 180 mV is that of a
threshold-referenced detector; the lower end puts the first decision of a calibration during a
slow supply ramp at a lower supply, which `make chain-ramp` judges.
