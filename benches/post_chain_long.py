"""Post of the chain_long bench: two calibrations, the second after a channel move and an en pulse."""
import numpy as np

from post_common import (LEAST_ERROR_BEFORE, LOWER, UPPER, MeasurementError, fail,
                         figure, in_half, load_chain, phase_error, sine_fit)
from measurement import crossings, frequency

T_ENABLE = 10.05e-9
BEFORE = (60e-9, 120e-9)  # after enable: LO up, code still 32
AFTER_DONE = (5e-9, 25e-9)  # window after a cal_done rise; the code is final a cycle before it
T_MOVE = (405e-9, 415e-9)  # vtune and band to the lower channel
MOVED = (420e-9, 430e-9)  # first code, lower channel
T_PULSE = (430.05e-9, 450.05e-9)  # en low


try:
    record, level = load_chain("chain_long.txt", T_ENABLE)
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    done, code = record["done"], record["code"]
    rises = crossings(t, done, level=level)
    falls = crossings(t, done, level=level, rising=False)
    first = rises[(rises > T_ENABLE) & (rises < T_PULSE[0])]
    second = rises[rises > T_PULSE[1]]
    if len(first) == 0 or len(second) == 0:
        raise MeasurementError("cal_done did not rise once before and once after the en pulse")
    t_first, t_second = first[0], second[0]
    if t_first + AFTER_DONE[1] > T_MOVE[0]:
        raise MeasurementError("the first calibration ends too late for its window")
    if not np.any((falls > T_PULSE[0]) & (falls < T_PULSE[1])):
        raise MeasurementError("cal_done did not fall during the en pulse")
    if t_second + AFTER_DONE[1] > t[-1]:
        raise MeasurementError("record ends too soon after the second cal_done")

    window_first = (t_first + AFTER_DONE[0], t_first + AFTER_DONE[1])
    window_second = (t_second + AFTER_DONE[0], t_second + AFTER_DONE[1])
    in_half("first calibration", frequency(t, lo_i, *window_first), UPPER)
    in_half("second calibration", frequency(t, lo_i, *window_second), LOWER)

    error_before = phase_error(t, lo_i, lo_q, T_ENABLE + BEFORE[0], T_ENABLE + BEFORE[1])
    error_first = phase_error(t, lo_i, lo_q, *window_first)
    error_moved = phase_error(t, lo_i, lo_q, *MOVED)
    error_second = phase_error(t, lo_i, lo_q, *window_second)

    # The LO must keep running through the en pulse: its smallest amplitude over
    # 5 ns windows from the fall of en to 20 ns after its rise.
    starts = np.arange(T_PULSE[0], T_PULSE[1] + 15e-9, 5e-9)
    lo_pulse = min(min(sine_fit(t, lo_i, s, s + 5e-9).amplitude,
                       sine_fit(t, lo_q, s, s + 5e-9).amplitude) for s in starts)

    running = (t >= T_ENABLE) & (t <= t_first)
    power = float(np.trapezoid(record["supply_power"][running], t[running])
                  / (t_first - T_ENABLE))
    code_first = int(round(float(np.mean(code[(t > t_first) & (t < T_MOVE[0])]))))
    code_second = int(round(float(np.mean(code[t > t_second]))))
except MeasurementError as error:
    fail(str(error))

if abs(error_before) < LEAST_ERROR_BEFORE:
    fail(f"error before trim is {abs(error_before):.2f} degrees, under {LEAST_ERROR_BEFORE}: "
         "the skew no longer tests the loop")

print(f"codes {code_first} in the upper half, {code_second} after the recalibration in the lower")
print(f"phase error: {error_before:+.3f} before, {error_first:+.3f} after the first calibration, "
      f"{error_moved:+.3f} after the channel move, {error_second:+.3f} after the second")
figure("phase_error_before_deg", abs(error_before))
figure("phase_error_after_deg", abs(error_first))
figure("t_done_ns", 1e9 * (t_first - T_ENABLE))
figure("power_mw", 1e3 * power)
figure("final_code", code_first)
figure("recal_phase_deg", abs(error_second))
figure("recal_phase_moved_deg", abs(error_moved))
figure("recal_lo_amp_v", lo_pulse)
figure("t_recal_ns", 1e9 * (t_second - T_PULSE[1]))
