"""Post of the chain_recal bench: phase at each stage of a calibration, a vtune move and a recalibration."""
import numpy as np

from post_common import MeasurementError, check_record, fail, figure, load, sine_fit
from measurement import crossings, iq_phase_deg

T_ENABLE = 10.05e-9
BEFORE = (60e-9, 120e-9)  # after enable: LO up, code still 32
AFTER_DONE = 20e-9  # from a cal_done rise to the start of its window
T_MOVE_END = 420e-9  # vtune at the bottom of band 0
T_PULSE = (455.05e-9, 505.05e-9)  # en low
LEAST_ERROR_BEFORE = 3.0  # deg, as in the chain bench


def phase_error(t, lo_i, lo_q, t_start, t_stop):
    phase = iq_phase_deg(t, lo_i, lo_q, t_start, t_stop)
    if not 45 < phase < 135:
        fail(f"Q lags I by {phase:.1f} degrees from {1e9 * t_start:.0f} ns, the wrong mode")
    return phase - 90


try:
    record = load("chain_recal.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    done, code = record["done"], record["code"]
    level = 0.5 * float(np.max(record["enable"]))
    rises = crossings(t, done, level=level)
    falls = crossings(t, done, level=level, rising=False)
    first = rises[(rises > T_ENABLE) & (rises < T_PULSE[0])]
    second = rises[rises > T_PULSE[1]]
    if len(first) == 0 or len(second) == 0:
        raise MeasurementError("cal_done did not rise once before and once after the en pulse")
    t_first, t_second = first[0], second[0]
    if not np.any((falls > T_PULSE[0]) & (falls < T_PULSE[1])):
        raise MeasurementError("cal_done did not fall during the en pulse")
    if t_first + AFTER_DONE + 10e-9 > 400e-9:
        raise MeasurementError("the first calibration ends too late for its window")
    if t[-1] - t_second < AFTER_DONE + 20e-9:
        raise MeasurementError("record ends too soon after the second cal_done")
    error_before = phase_error(t, lo_i, lo_q, T_ENABLE + BEFORE[0], T_ENABLE + BEFORE[1])
    error_first = phase_error(t, lo_i, lo_q, t_first + AFTER_DONE, 400e-9)
    error_moved = phase_error(t, lo_i, lo_q, T_MOVE_END + 10e-9, T_PULSE[0])
    error_after = phase_error(t, lo_i, lo_q, t_second + AFTER_DONE, t[-1])
    # The LO must keep running through the en pulse: its smallest amplitude over
    # 5 ns windows from the fall of en to 20 ns after its rise.
    starts = np.arange(T_PULSE[0], T_PULSE[1] + 15e-9, 5e-9)
    lo_pulse = min(min(sine_fit(t, lo_i, s, s + 5e-9).amplitude,
                       sine_fit(t, lo_q, s, s + 5e-9).amplitude) for s in starts)
    code_first = int(round(float(np.mean(code[(t > t_first) & (t < 400e-9)]))))
    code_second = int(round(float(np.mean(code[t > t_second]))))
except MeasurementError as error:
    fail(str(error))

if abs(error_before) < LEAST_ERROR_BEFORE:
    fail(f"error before trim is {abs(error_before):.2f} degrees, under {LEAST_ERROR_BEFORE}: "
         "the skew no longer tests the loop")

print(f"codes {code_first} at the top of band 0, {code_second} after the recalibration at the bottom")
print(f"phase error: {error_before:+.3f} before, {error_first:+.3f} after the first calibration, "
      f"{error_moved:+.3f} with vtune moved, {error_after:+.3f} after the second")
figure("phase_error_first_deg", abs(error_first))
figure("phase_error_moved_deg", abs(error_moved))
figure("phase_error_after_deg", abs(error_after))
figure("lo_amp_pulse_v", lo_pulse)
figure("t_recal_ns", 1e9 * (t_second - T_PULSE[1]))
