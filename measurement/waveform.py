import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

HARMONICS = 3  # highest harmonic order in the sine fits, 1 for the fundamental alone
FINAL_CYCLES = 8  # default final window of envelope_t90
FINAL_FRACTION = 0.1  # default final window of time_to_fraction, share of the record
DRIFT_LIMIT = 0.02  # final window against the one before it, share of the final value


class MeasurementError(Exception):
    pass


class SineFit(NamedTuple):
    amplitude: float  # peak
    phase: float  # rad, of offset + amplitude * cos(2 pi f t + phase) at t = 0
    offset: float
    frequency: float  # Hz


# READING

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0]
    if any(_is_number(name) for name in names) or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: no header of vector names")
    if len(names) < 2:
        raise MeasurementError(f"{path}: no vector beside the scale")

    rows = lines[1:]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: row {number} has {len(fields)} values for {len(names)} names")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    except ValueError as error:
        raise MeasurementError(f"{path}: non-numeric value ({error})") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than 2 rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: {names[0]} does not increase")

    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# CROSSINGS AND FREQUENCY

def crossings(t, v, level=0.0, rising=True):
    """Times where v passes level, interpolated between samples."""
    t, v = _record(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (level - v0) / (v1 - v0)


def frequency(t, v, t_start=None, t_stop=None, level=0.0):
    """Frequency in Hz from the crossings of v through level in the window."""
    t, v = _record(t, v)
    keep = _window(t, t_start, t_stop)
    return _crossing_frequency(t[keep], v[keep], level)


def _crossing_frequency(t, v, level):
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)

    # five alternating crossings span at least two full cycles
    if len(rising) + len(falling) < 5:
        raise MeasurementError("fewer than two cycles in the window")

    cycles = len(rising) + len(falling) - 2
    span = (rising[-1] - rising[0]) + (falling[-1] - falling[0])
    return float(cycles / span)


# MEANS

def whole_periods(length, freq):
    """The whole number of periods of freq nearest to length (at least one), in seconds."""
    if not freq > 0 or not length > 0:
        raise MeasurementError("a whole number of periods needs a positive frequency and length")
    return max(1, round(length * freq)) / freq


def mean_over_periods(t, v, t_stop, length, freq):
    """Time-weighted mean of v over whole_periods(length, freq), ending at t_stop. A window that
    holds a whole number of LO periods takes out a ripple at the LO frequency and its
    harmonics, which a fixed window leaves in part."""
    t, v = _record(t, v)
    span = whole_periods(length, freq)
    t_start = t_stop - span
    _inside(t, t_start, "start of the mean's window")
    if not t[0] < t_stop <= t[-1]:
        raise MeasurementError(f"end of the mean's window = {t_stop:.6g} s lies outside the record")
    inner = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inner], [t_stop]))
    return float(np.trapezoid(np.interp(tw, t, v), tw) / span)


# SINE FITS

def sine_fit(t, v, t_start=None, t_stop=None, freq=None, harmonics=HARMONICS):
    """Least-squares fit of the fundamental. A given freq replaces the crossing estimate.

    Harmonics up to the given order are fitted alongside, because LO distortion in a
    window of a non-integer number of cycles would otherwise bias the fundamental.
    """
    t, v = _record(t, v)
    keep = _window(t, t_start, t_stop)
    t, v = t[keep], v[keep]

    if freq is None:
        freq = _crossing_frequency(t, v, _midlevel(v))
    elif freq * (t[-1] - t[0]) < 2:
        raise MeasurementError("fewer than two cycles in the window")

    fitted, (coefficients,) = _fit(t, [v], freq, harmonics)
    amplitude, phase_mid = _polar(coefficients, harmonics)
    t_mid = 0.5 * (t[0] + t[-1])
    phase = _wrap(phase_mid - 2 * math.pi * fitted * t_mid, math.pi)
    return SineFit(amplitude, phase, float(coefficients[0]), float(fitted))


def iq_phase_deg(t, vi, vq, t_start=None, t_stop=None, harmonics=HARMONICS):
    """Phase by which Q lags I in degrees, in (-180, 180]."""
    t, vi = _record(t, vi)
    t, vq = _record(t, vq)
    keep = _window(t, t_start, t_stop)
    t, vi, vq = t[keep], vi[keep], vq[keep]

    freq_i = _crossing_frequency(t, vi, _midlevel(vi))
    freq_q = _crossing_frequency(t, vq, _midlevel(vq))
    if abs(freq_i - freq_q) > 0.01 * freq_i:
        raise MeasurementError(
            f"I at {freq_i:.6g} Hz and Q at {freq_q:.6g} Hz are not locked")

    # one shared frequency, so the phase difference needs no time reference
    _, (coef_i, coef_q) = _fit(t, [vi, vq], 0.5 * (freq_i + freq_q), harmonics)
    lag = _polar(coef_i, harmonics)[1] - _polar(coef_q, harmonics)[1]
    return _wrap(math.degrees(lag), 180.0)


def _fit(t, signals, freq, harmonics):
    """Common frequency and the Fourier terms of each signal, time taken from the window middle.

    Each signal gets (offset, cos, sin of the fundamental, cos, sin of every harmonic).
    """
    x = t - 0.5 * (t[0] + t[-1])
    order = np.arange(1, harmonics + 1)
    count = len(signals)
    width = 1 + 2 * harmonics
    target = np.concatenate(signals)

    def basis(detune):
        angle = np.outer(2 * math.pi * freq * (1 + detune) * x, order)
        return np.column_stack([np.ones_like(x), np.cos(angle), np.sin(angle)])

    def residual(params):
        design = basis(params[0])
        return np.concatenate([design @ c for c in params[1:].reshape(count, width)]) - target

    def jacobian(params):
        design = basis(params[0])
        cos, sin = design[:, 1:1 + harmonics], design[:, 1 + harmonics:]
        slope = 2 * math.pi * freq * x
        jac = np.zeros((count * len(x), 1 + width * count))
        for k, c in enumerate(params[1:].reshape(count, width)):
            a, b = c[1:1 + harmonics] * order, c[1 + harmonics:] * order
            rows = slice(k * len(x), (k + 1) * len(x))
            jac[rows, 0] = (cos @ b - sin @ a) * slope
            jac[rows, 1 + width * k:1 + width * (k + 1)] = design
        return jac

    # linear start at the crossing estimate
    design = basis(0.0)
    start = [np.linalg.lstsq(design, s, rcond=None)[0] for s in signals]
    params = np.concatenate([[0.0], *start])

    result = least_squares(residual, params, jac=jacobian, method="lm", xtol=1e-12)
    detune = result.x[0]
    if not result.success or abs(detune) > 0.05:
        raise MeasurementError("sine fit did not converge near the crossing frequency")
    return freq * (1 + detune), list(result.x[1:].reshape(count, width))


def _polar(coefficients, harmonics):
    a, b = coefficients[1], coefficients[1 + harmonics]
    return math.hypot(a, b), math.atan2(-b, a)


def _wrap(value, half_turn):
    return half_turn - (half_turn - value) % (2 * half_turn)


def _midlevel(v):
    return 0.5 * (v.max() + v.min())


# START-UP

def cycle_envelope(t, v, level=0.0):
    """Half peak-to-peak of every cycle between rising crossings, at the cycle middle."""
    t, v = _record(t, v)
    edges = crossings(t, v, level, rising=True)
    if len(edges) < 2:
        return np.empty(0), np.empty(0)
    index = np.searchsorted(t, edges)
    high = np.maximum.reduceat(v[:index[-1]], index[:-1])
    low = np.minimum.reduceat(v[:index[-1]], index[:-1])
    return 0.5 * (edges[:-1] + edges[1:]), 0.5 * (high - low)


def envelope_t90(t, v, t_enable, min_final=0.5, final_window=None):
    """Time from t_enable until the cycle envelope of v first reaches 90% of its final value.

    The final value is the mean envelope over the last FINAL_CYCLES cycles, or over the
    last final_window seconds of the record.
    """
    t, v = _record(t, v)
    _inside(t, t_enable, "t_enable")
    after = t >= t_enable
    times, peaks = cycle_envelope(t[after], v[after])

    if final_window is None:
        if len(peaks) <= FINAL_CYCLES:
            raise MeasurementError("too few cycles after enable")
        final_part = np.arange(len(peaks)) >= len(peaks) - FINAL_CYCLES
    else:
        final_part = times >= t[-1] - final_window
        if not final_part.any():
            raise MeasurementError("no full cycle in the final window")

    final = peaks[final_part].mean()
    if final < min_final:
        raise MeasurementError(
            f"final amplitude {final:.3g} is below {min_final:.3g}, oscillation never started")

    _check_settled(times, peaks, final_part)
    reached = _first_reach(times, peaks / final, 0.9)
    if reached >= times[final_part][0]:
        raise MeasurementError(
            "envelope reaches 90% only within the final window, record ends before it settles")
    return float(reached - t_enable)


def time_to_fraction(t, v, t_start, fraction=0.9, final=None, final_window=None,
                     min_final=None):
    """Time from t_start until v first reaches fraction of its final value (either sign).

    The final value is the mean of v over the last final_window seconds, by default the
    last FINAL_FRACTION of the record after t_start, unless final is given.
    """
    t, v = _record(t, v)
    _inside(t, t_start, "t_start")
    after = t >= t_start
    t, v = t[after], v[after]

    if final_window is None:
        final_window = FINAL_FRACTION * (t[-1] - t[0])
    final_part = t >= t[-1] - final_window
    settle_check = final is None
    if final is None:
        final = v[final_part].mean()

    if min_final is not None and abs(final) < min_final:
        raise MeasurementError(
            f"final value {final:.3g} is below {min_final:.3g} in magnitude, never started")
    if final == 0:
        raise MeasurementError("final value is zero")

    if settle_check:
        _check_settled(t, v, final_part)
    reached = _first_reach(t, v / final, fraction)
    if settle_check and reached >= t[final_part][0]:
        raise MeasurementError(
            f"{fraction:.0%} is reached only within the final window, record ends before it settles")
    return float(reached - t_start)


def _check_settled(t, v, final_part):
    start = t[final_part][0]
    before = (t >= 2 * start - t[-1]) & (t < start)
    if not before.any():
        raise MeasurementError("record too short to compare the final window with the one before")
    final = v[final_part].mean()
    drift = abs(v[before].mean() - final)
    if drift > DRIFT_LIMIT * abs(final):
        raise MeasurementError(
            f"final value still drifts by {drift / abs(final):.1%}, record ends before it settles")


def _first_reach(t, progress, fraction):
    hits = np.flatnonzero(progress >= fraction)
    if len(hits) == 0:
        raise MeasurementError(f"record ends before {fraction:.0%} of the final value")
    k = hits[0]
    if k == 0:
        return t[0]
    p0, p1 = progress[k - 1], progress[k]
    return t[k - 1] + (t[k] - t[k - 1]) * (fraction - p0) / (p1 - p0)


# FIGURES

def imbalance_db(a, b):
    if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
        raise MeasurementError(f"amplitudes {a} and {b} must be positive and finite")
    return abs(20 * math.log10(a / b))


def worst(values):
    """The value of largest magnitude. On a tie the positive one wins, whatever the order."""
    return worst_by(values, lambda value: value)


def worst_by(items, key):
    items = list(items)
    if not items:
        raise MeasurementError("no value to pick from")
    keys = [float(key(item)) for item in items]
    if not all(math.isfinite(value) for value in keys):
        raise MeasurementError("a value is not finite")
    best = max(range(len(items)), key=lambda i: (abs(keys[i]), keys[i]))
    return items[best]


# HELPERS

def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasurementError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record has a value that is not finite")
    if not np.all(np.diff(t) > 0):
        raise MeasurementError("time does not increase")
    return t, v


def _window(t, t_start, t_stop):
    start = t[0] if t_start is None else t_start
    stop = t[-1] if t_stop is None else t_stop
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s holds fewer than 2 samples")
    return keep


def _inside(t, when, name):
    if not t[0] <= when < t[-1]:
        raise MeasurementError(f"{name} = {when:.6g} s lies outside the record")
