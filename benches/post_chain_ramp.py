"""Post of the chain_ramp bench: calibration with en tied high through a slow supply ramp."""
import numpy as np

from post_common import MeasurementError, check_band, check_record, fail, figure, load
from measurement import crossings, frequency, iq_phase_deg

T_RAMP = 2e-6  # the supply reaches its final value
AFTER_DONE = 20e-9  # from cal_done to the start of the final window

try:
    record = load("chain_ramp.txt")
    t, lo_i, lo_q, supply = record["time"], record["lo_i"], record["lo_q"], record["supply"]
    check_record(t, T_RAMP, {"lo_i": lo_i, "lo_q": lo_q})
    final = float(supply[-1])
    done_rises = crossings(t, record["done"], level=0.5 * final)
    strobe_rises = crossings(t, record["strobe"], level=0.5 * final)
    ok_rises = crossings(t, record["bias_ok"], level=0.5 * final)
    if len(done_rises) == 0:
        raise MeasurementError("cal_done never rises")
    if len(strobe_rises) == 0 or len(ok_rises) == 0:
        raise MeasurementError("no strobe or no bias_ok in the record")
    t_done = done_rises[0]
    if t[-1] - t_done < AFTER_DONE + 20e-9:
        raise MeasurementError("record ends too soon after cal_done")
    check_band("after calibration", frequency(t, lo_i, t_done + AFTER_DONE, t[-1]))
    phase_after = iq_phase_deg(t, lo_i, lo_q, t_done + AFTER_DONE, t[-1])
    final_code = int(round(float(np.mean(record["code"][t > t_done]))))
except MeasurementError as error:
    fail(str(error))

if not 45 < phase_after < 135:
    fail(f"Q lags I by {phase_after:.1f} degrees, the wrong mode")


def supply_at(when):
    return float(np.interp(when, t, supply))


print(f"bias_ok at {1e9 * ok_rises[0]:.0f} ns, first strobe at {1e9 * strobe_rises[0]:.0f} ns, "
      f"cal_done at {1e9 * t_done:.0f} ns, final code {final_code}, Q lags I by {phase_after:.3f}")
figure("vdd_bias_ok_v", supply_at(ok_rises[0]))
figure("vdd_first_strobe_v", supply_at(strobe_rises[0]))
figure("vdd_at_done_v", supply_at(t_done))
figure("phase_error_after_deg", abs(phase_after - 90))
figure("t_done_ns", 1e9 * t_done)
figure("final_code", final_code)
