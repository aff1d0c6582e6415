"""Post of the trim_sweep bench: phase at every code, steps and monotonicity."""
import numpy as np

from post_common import MeasurementError, check_band, check_record, fail, figure, load, window
from measurement import frequency, imbalance_db, iq_phase_deg, sine_fit, worst

T_ENABLE = 10.05e-9
T_FIRST = 120e-9  # end of code 0
HOLD = 15e-9
PHASE_WINDOW = 6e-9
MID = range(17, 49)  # upper codes of the steps from 16 to 48

try:
    record = load("trim_sweep.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    phase, imbalance, freq = [], [], []
    for code in range(64):
        t_start, t_stop = window(t, T_FIRST + code * HOLD, PHASE_WINDOW)
        phase.append(iq_phase_deg(t, lo_i, lo_q, t_start, t_stop))
        imbalance.append(imbalance_db(sine_fit(t, lo_i, t_start, t_stop).amplitude,
                                      sine_fit(t, lo_q, t_start, t_stop).amplitude))
        freq.append(frequency(t, lo_i, t_start, t_stop))
    check_band("lowest code", min(freq))
    check_band("highest code", max(freq))
except MeasurementError as error:
    fail(str(error))

phase = np.array(phase)
steps = np.diff(phase)
for code in range(64):
    print(f"code {code}: {phase[code]:.3f} deg, {imbalance[code]:.3f} dB, {freq[code] / 1e9:.4f} GHz")

mid_steps = [abs(steps[code - 1]) for code in MID]
figure("phase_low_deg", min(phase[0], phase[63]))
figure("phase_high_deg", max(phase[0], phase[63]))
figure("step_mid_max_deg", max(mid_steps))
figure("step_max_deg", float(np.max(np.abs(steps))))
figure("monotonic", 1 if np.all(steps > 0) else 0)
figure("amp_imbalance_db", worst(imbalance))
