from post_common import MeasurementError, check_band, check_record, fail, figure, load, window
from measurement import frequency, iq_phase_deg, sine_fit

T_ENABLE = 10.05e-9
PHASE_WINDOW = 6e-9
MID_END = 70e-9
SETTING_A_END = 100e-9
SETTING_B_END = 130e-9

try:
    record = load("core.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    phase, amplitude, freq = {}, [], []
    for name, t_stop in (("mid", MID_END), ("a", SETTING_A_END), ("b", SETTING_B_END)):
        t_start, t_stop = window(t, t_stop, PHASE_WINDOW)
        phase[name] = iq_phase_deg(t, lo_i, lo_q, t_start, t_stop)
        freq.append(frequency(t, lo_i, t_start, t_stop))
        amplitude += [sine_fit(t, lo, t_start, t_stop).amplitude for lo in (lo_i, lo_q)]
    check_band("lower setting", min(freq))
    check_band("higher setting", max(freq))
except MeasurementError as error:
    fail(str(error))

if not all(45 < p < 135 for p in phase.values()):
    fail("Q does not lag I in every setting")

if not phase["a"] < phase["mid"] < phase["b"]:
    fail("the phase does not rise from code 0 through 32 to 63")

figure("trim_span_deg", min(abs(phase["a"] - 90), abs(phase["b"] - 90)))
figure("mid_error_deg", abs(phase["mid"] - 90))
figure("phase_a_deg", phase["a"])
figure("phase_b_deg", phase["b"])
figure("freq_ghz", 1e-9 * sum(freq) / len(freq))
figure("lo_amp_v", min(amplitude))
