from post_common import MeasurementError, check_record, fail, figure, load, window
from measurement import frequency, iq_phase_deg, sine_fit

T_ENABLE = 10.05e-9
SETTLED = 8e-9  # end part of each segment that is measured
CENTRE = 5.5e9  # the covered range must contain it

# band, control end, segment end (s)
SEGMENTS = [(0, "low", 60e-9), (0, "high", 80e-9), (1, "high", 100e-9), (1, "low", 120e-9),
            (2, "low", 140e-9), (2, "high", 160e-9), (3, "high", 180e-9), (3, "low", 200e-9)]

try:
    record = load("tune.txt")
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    check_record(t, T_ENABLE, {"lo_i": lo_i, "lo_q": lo_q})
    ends = {}
    top_amplitude = None
    for band, end, t_stop in SEGMENTS:
        t_start, t_stop = window(t, t_stop, SETTLED)
        phase = iq_phase_deg(t, lo_i, lo_q, t_start, t_stop)
        if not 45 < phase < 135:
            raise MeasurementError(f"band {band} {end}: Q lags I by {phase:.1f} degrees")
        ends[band, end] = frequency(t, lo_i, t_start, t_stop)
        if (band, end) == (0, "high"):
            top_amplitude = min(sine_fit(t, v, t_start, t_stop).amplitude for v in (lo_i, lo_q))
except MeasurementError as error:
    fail(str(error))

intervals = sorted((min(ends[b, "low"], ends[b, "high"]), max(ends[b, "low"], ends[b, "high"]))
                   for b in range(4))
for band in range(4):
    print(f"band {band}: {ends[band, 'low'] / 1e9:.4f} to {ends[band, 'high'] / 1e9:.4f} GHz")

# merge the bands into contiguous ranges and keep the one around the centre
ranges = []
for low, high in intervals:
    if ranges and low <= ranges[-1][1]:
        ranges[-1][1] = max(ranges[-1][1], high)
    else:
        ranges.append([low, high])
covering = [r for r in ranges if r[0] <= CENTRE <= r[1]]
if not covering:
    fail(f"no contiguous range contains {CENTRE / 1e9} GHz")

figure("low_ghz", covering[0][0] / 1e9)
figure("high_ghz", covering[0][1] / 1e9)
figure("lo_amp_top_v", top_amplitude)
