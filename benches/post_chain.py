import numpy as np

from post_common import MeasurementError, check_record, fail, figure, load
from measurement import crossings, iq_phase_deg

T_ENABLE = 10.05e-9
BEFORE = (60e-9, 120e-9)  # after enable: LO up, code still 32
AFTER_DONE = 20e-9  # from cal_done to the start of the final window
LEAST_ERROR_BEFORE = 3.0  # deg; a smaller skew could not show a failed correction

try:
    record = load("chain.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    done = record["done"]
    vdd = float(np.max(done)) if np.max(done) > 0.5 else 1.2
    rises = crossings(t, done, level=0.5 * vdd)
    rises = rises[rises > T_ENABLE]
    if len(rises) == 0:
        raise MeasurementError("cal_done never rises")
    t_done = rises[0]
    if t[-1] - t_done < AFTER_DONE + 20e-9:
        raise MeasurementError("record ends too soon after cal_done")
    phase_before = iq_phase_deg(t, lo_i, lo_q, T_ENABLE + BEFORE[0], T_ENABLE + BEFORE[1])
    phase_after = iq_phase_deg(t, lo_i, lo_q, t_done + AFTER_DONE, t[-1])
    running = (t >= T_ENABLE) & (t <= t_done)
    power = float(np.trapezoid(record["supply_power"][running], t[running]) / (t_done - T_ENABLE))
    final_code = int(round(float(np.mean(record["code"][t > t_done]))))
except MeasurementError as error:
    fail(str(error))

if not 45 < phase_before < 135 or not 45 < phase_after < 135:
    fail(f"Q lags I by {phase_before:.1f} then {phase_after:.1f} degrees, the wrong mode")
if abs(phase_before - 90) < LEAST_ERROR_BEFORE:
    fail(f"error before trim is {abs(phase_before - 90):.2f} degrees, under "
         f"{LEAST_ERROR_BEFORE}: the skew no longer tests the loop")

print(f"final code {final_code}, Q lags I by {phase_before:.3f} then {phase_after:.3f} degrees")
figure("phase_error_before_deg", abs(phase_before - 90))
figure("phase_error_after_deg", abs(phase_after - 90))
figure("t_done_ns", 1e9 * (t_done - T_ENABLE))
figure("power_mw", 1e3 * power)
figure("final_code", final_code)
