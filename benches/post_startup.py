from post_common import MeasurementError, check_band, check_record, fail, figure, load
from measurement import envelope_t90, frequency, iq_phase_deg

T_ENABLE = 10.05e-9

try:
    record = load("startup.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    t90 = max(envelope_t90(t, lo_i, T_ENABLE), envelope_t90(t, lo_q, T_ENABLE))
    check_band("LO", frequency(t, lo_i, t[-1] - 10e-9, t[-1]))
    phase = iq_phase_deg(t, lo_i, lo_q, t[-1] - 10e-9, t[-1])
except MeasurementError as error:
    fail(str(error))

# Q must lag I: a start-up in the other mode is a failed start-up.
if not 45 < phase < 135:
    fail(f"Q lags I by {phase:.1f} degrees, the wrong mode")

figure("t90_ns", 1e9 * t90)
figure("phase_deg", phase)
