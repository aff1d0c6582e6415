import numpy as np

from post_common import MeasurementError, check_band, check_record, fail, figure, load
from measurement import frequency

T_ENABLE = 10.05e-9
STEPS = [(60e-9, 90e-9), (90e-9, 120e-9)]  # 32 to 48, then 48 to 40: start, end of hold
CODES = [(32, 48), (48, 40)]
AVERAGE = 1e-9  # about five LO periods, to take out the ripple from the tank
FINAL = 3e-9  # end of each hold taken as settled


def moving_mean(t, v, length):
    dt = float(np.median(np.diff(t)))
    grid = np.arange(t[0], t[-1], dt)
    sampled = np.interp(grid, t, v)
    taps = max(1, int(round(length / dt)))
    return grid[taps - 1:], np.convolve(sampled, np.ones(taps) / taps, mode="valid")


def settle_time(t, v, t_step, t_end, target, band):
    """Time from t_step to the last exit of the moving mean from target +- band."""
    grid, mean = moving_mean(t, v, AVERAGE)
    inside = (grid >= t_step + AVERAGE) & (grid <= t_end)
    outside = inside & (np.abs(mean - target) > band)
    if not np.any(inside):
        raise MeasurementError("no samples in a hold")
    if not np.any(outside):
        return AVERAGE
    return float(grid[outside][-1] - t_step)


try:
    record = load("dac_step.txt")
    t = record["time"]
    check_record(t, T_ENABLE, {"lo_i": record["lo_i"], "lo_q": record["lo_q"]})
    check_band("LO", frequency(t, record["lo_i"], STEPS[0][0] - 6e-9, STEPS[0][0]))
    times = {}
    for name in ("trim_i", "trim_q"):
        v = record[name]
        levels = {32: float(np.mean(v[(t > STEPS[0][0] - FINAL) & (t <= STEPS[0][0])]))}
        for (start, end), (_, code) in zip(STEPS, CODES):
            levels[code] = float(np.mean(v[(t > end - FINAL) & (t <= end)]))
        lsb = (levels[48] - levels[32]) / 16
        # a missing bit or a factor of 2 is no settling; the graded string's steps
        # from 40 to 48 are about 2% above the mean step from 32 to 48 (segment widths
        # 10.57 and 11.01 um), well inside the 10%
        if not 0.9 < abs(levels[48] - levels[40]) / (8 * abs(lsb)) < 1.1:
            raise MeasurementError(f"{name}: the 8-code step is not half the 16-code step within 10%")
        band = abs(lsb) / 4
        times[name] = max(settle_time(t, v, start, end, levels[code], band)
                          for (start, end), (_, code) in zip(STEPS, CODES))
        print(f"{name}: LSB {1e3 * lsb:+.2f} mV, settles in {1e9 * times[name]:.2f} ns")
except MeasurementError as error:
    fail(str(error))

figure("settle_ns", 1e9 * max(times["trim_i"], times["trim_q"]))
