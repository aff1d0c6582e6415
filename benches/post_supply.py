"""Post of the supply bench: the average supply current of each block."""
import os

import numpy as np

from post_common import MeasurementError, check_band, check_record, fail, figure, load
from measurement import frequency

T_ENABLE = 2.05e-9
AVERAGE = (70e-9, 110e-9)
BLOCKS = ("bias", "core", "buffer_i", "buffer_q", "comparator", "dac", "drivers")

try:
    record = load("supply.txt")
    t = record["time"]
    check_record(t, T_ENABLE, {"lo_i": record["lo_i"]})
    if t[-1] < AVERAGE[1] - 1e-12:
        raise MeasurementError(f"record ends at {1e9 * t[-1]:.1f} ns")
    check_band("LO", frequency(t, record["lo_i"], *AVERAGE))
    inside = (t >= AVERAGE[0]) & (t <= AVERAGE[1])
    span = t[inside][-1] - t[inside][0]
    current = {block: float(np.trapezoid(record[block][inside], t[inside]) / span)
               for block in BLOCKS}
except MeasurementError as error:
    fail(str(error))

for block in BLOCKS:
    figure(f"{block}_ma", 1e3 * current[block])
figure("total_ma", 1e3 * sum(current.values()))
figure("total_mw", 1e3 * sum(current.values()) * float(os.environ.get("SIGNOFF_VDD", "1.2")))
