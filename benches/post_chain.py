"""Post of the chain bench: the first calibration in the upper half of the band."""
import numpy as np

from post_common import (LEAST_ERROR_BEFORE, UPPER, MeasurementError, fail, figure,
                         in_half, load_chain, phase_error)
from measurement import crossings, frequency

T_ENABLE = 10.05e-9
BEFORE = (60e-9, 120e-9)  # after enable: LO up, code still 32
AFTER_DONE = (5e-9, 25e-9)  # window after the cal_done rise; the code is final a cycle before it


try:
    record, level = load_chain("chain.txt", T_ENABLE)
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    done, code = record["done"], record["code"]
    rises = crossings(t, done, level=level)
    rises = rises[rises > T_ENABLE]
    if len(rises) != 1:
        raise MeasurementError(f"cal_done rose {len(rises)} times after enable, not once")
    t_done = rises[0]
    if t_done + AFTER_DONE[1] > t[-1]:
        raise MeasurementError("record ends too soon after cal_done")

    window = (t_done + AFTER_DONE[0], t_done + AFTER_DONE[1])
    in_half("calibration", frequency(t, lo_i, *window), UPPER)

    error_before = phase_error(t, lo_i, lo_q, T_ENABLE + BEFORE[0], T_ENABLE + BEFORE[1])
    error_after = phase_error(t, lo_i, lo_q, *window)

    running = (t >= T_ENABLE) & (t <= t_done)
    power = float(np.trapezoid(record["supply_power"][running], t[running])
                  / (t_done - T_ENABLE))
    final_code = int(round(float(np.mean(code[t > t_done]))))
except MeasurementError as error:
    fail(str(error))

if abs(error_before) < LEAST_ERROR_BEFORE:
    fail(f"error before trim is {abs(error_before):.2f} degrees, under {LEAST_ERROR_BEFORE}: "
         "the skew no longer tests the loop")

print(f"code {final_code}, phase error {error_before:+.3f} before and {error_after:+.3f} after")
figure("phase_error_before_deg", abs(error_before))
figure("phase_error_after_deg", abs(error_after))
figure("t_done_ns", 1e9 * (t_done - T_ENABLE))
figure("power_mw", 1e3 * power)
figure("final_code", final_code)
