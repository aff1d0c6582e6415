"""Post of the chain_recal bench: recalibration by an en pulse after a channel move."""
import numpy as np

from post_common import (LEAST_ERROR_BEFORE, LOWER, MeasurementError, fail, figure,
                         in_half, load_chain, phase_error, sine_fit)
from measurement import crossings, frequency

T_ENABLE = 10.05e-9
T_PULSE = (70.05e-9, 90.05e-9)  # en low
BEFORE = (100e-9, 160e-9)  # lower channel, code 32 until the first decision near 215 ns
AFTER_DONE = (5e-9, 25e-9)  # window after the cal_done rise; the code is final a cycle before it


try:
    record, level = load_chain("chain_recal.txt", T_ENABLE)
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    done, code = record["done"], record["code"]

    # The first calibration is cut short by the pulse, so cal_done must be low
    # at its end and rise exactly once after it.
    rises = crossings(t, done, level=level)
    rises = rises[rises > T_ENABLE]
    if np.interp(T_PULSE[1], t, done) > level:
        raise MeasurementError("cal_done is high at the end of the en pulse")
    if len(rises) != 1 or rises[0] < T_PULSE[1]:
        raise MeasurementError("cal_done did not rise exactly once, after the en pulse")
    t_done = rises[0]
    if t_done + AFTER_DONE[1] > t[-1]:
        raise MeasurementError("record ends too soon after cal_done")

    window = (t_done + AFTER_DONE[0], t_done + AFTER_DONE[1])
    in_half("recalibration", frequency(t, lo_i, *window), LOWER)

    error_before = phase_error(t, lo_i, lo_q, *BEFORE)
    error_after = phase_error(t, lo_i, lo_q, *window)

    # The LO must keep running through the en pulse: its smallest amplitude over
    # 5 ns windows from the fall of en to 20 ns after its rise.
    starts = np.arange(T_PULSE[0], T_PULSE[1] + 15e-9, 5e-9)
    lo_pulse = min(min(sine_fit(t, lo_i, s, s + 5e-9).amplitude,
                       sine_fit(t, lo_q, s, s + 5e-9).amplitude) for s in starts)
    final_code = int(round(float(np.mean(code[t > t_done]))))
except MeasurementError as error:
    fail(str(error))

if abs(error_before) < LEAST_ERROR_BEFORE:
    fail(f"error before the recalibration is {abs(error_before):.2f} degrees, under "
         f"{LEAST_ERROR_BEFORE}: the skew no longer tests the loop")

print(f"code {final_code}, phase error {error_before:+.3f} at code 32 and {error_after:+.3f} "
      "after the recalibration")
figure("recal_phase_deg", abs(error_after))
figure("recal_lo_amp_v", lo_pulse)
figure("t_recal_ns", 1e9 * (t_done - T_PULSE[1]))
