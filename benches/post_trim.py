from post_common import MeasurementError, check_band, check_record, fail, figure, load, window
from measurement import (frequency, imbalance_db, iq_phase_deg, mean_over_periods, sine_fit,
                         whole_periods, worst)

T_ENABLE = 2.05e-9
PHASE_WINDOW = 6e-9
DETECTOR_WINDOW = 2e-9  # made a whole number of LO periods, to take out the 2 f_LO ripple

# code, end of its segment (s)
SEGMENTS = [(32, 45e-9), (48, 80e-9), (31, 97e-9), (33, 114e-9), (16, 131e-9), (0, 148e-9),
            (63, 165e-9)]
T_MOVE = 45e-9  # 32 to 48
T_STROBE = T_MOVE + 30e-9
STROBE_WINDOW = 1e-9  # about five LO periods, made whole as DETECTOR_WINDOW

try:
    record = load("trim.txt")
    t, lo_i, lo_q, det = record["time"], record["lo_i"], record["lo_q"], record["det"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    phase, imbalance, amplitude, detector, freq = {}, [], [], {}, {}
    for code, t_stop in SEGMENTS:
        t_start, t_stop = window(t, t_stop, PHASE_WINDOW)
        freq[code] = frequency(t, lo_i, t_start, t_stop)
        phase[code] = iq_phase_deg(t, lo_i, lo_q, t_start, t_stop)
        a_i = sine_fit(t, lo_i, t_start, t_stop).amplitude
        a_q = sine_fit(t, lo_q, t_start, t_stop).amplitude
        imbalance.append(imbalance_db(a_i, a_q))
        amplitude.append(min(a_i, a_q))
        detector[code] = mean_over_periods(t, det, t_stop, DETECTOR_WINDOW, freq[code])
    strobe_end = T_STROBE + whole_periods(STROBE_WINDOW, freq[48]) / 2  # centred on the strobe
    detector_strobe = mean_over_periods(t, det, strobe_end, STROBE_WINDOW, freq[48])
    check_band("lowest segment", min(freq.values()))
    check_band("highest segment", max(freq.values()))
except MeasurementError as error:
    fail(str(error))

for code, _ in sorted(SEGMENTS):
    print(f"code {code}: {phase[code]:.3f} deg, detector {1e3 * detector[code]:.2f} mV, "
          f"{freq[code] / 1e9:.4f} GHz")

if not all(45 < p < 135 for p in phase.values()):
    fail("Q does not lag I at every code")

codes = sorted(phase)
monotonic = all(phase[a] < phase[b] for a, b in zip(codes, codes[1:]))
span = phase[63] - phase[0]
if span == 0:
    fail("the code does not move the phase")
gain = (detector[0] - detector[63]) / span

# The strobe of the SAR's second decision comes 30 ns after a 16-code move;
# its error is given in codes of the move's own mean detector step.
per_code = (detector[48] - detector[32]) / 16
if per_code == 0:
    fail("the detector does not follow the code")
settle_codes = abs(detector_strobe - detector[48]) / abs(per_code)

figure("phase_low_deg", min(phase[0], phase[63]))
figure("phase_high_deg", max(phase[0], phase[63]))
figure("phase_error_mid_deg", phase[32] - 90)
figure("amp_imbalance_db", worst(imbalance))
figure("lo_amp_v", min(amplitude))
figure("freq_low_ghz", min(freq.values()) / 1e9)
figure("freq_high_ghz", max(freq.values()) / 1e9)
figure("detector_gain_mv_deg", 1e3 * gain)
figure("settle_codes", settle_codes)
# steps 31 to 32 and 32 to 33, where the phase curve is steepest
figure("step_mid_deg", max(abs(phase[32] - phase[31]), abs(phase[33] - phase[32])))
figure("monotonic", 1 if monotonic else 0)
