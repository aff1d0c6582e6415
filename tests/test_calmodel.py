import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calmodel  # noqa: E402
from measurement import MeasurementError  # noqa: E402

STEP = 5e-12


def two_pole_record(levels, taus, ripple=2e-3):
    """Detector record of the schedule's levels through two poles, with LO ripple."""
    t = np.arange(0, calmodel.T_STOP + STEP / 2, STEP)
    u = np.full_like(t, levels[0])
    for (_, t_end), level in zip(calmodel.SCHEDULE[:-1], levels[1:]):
        u[t >= t_end + 0.05e-9] = level
    y = u.copy()
    for tau in taus:
        a = math.exp(-STEP / tau)
        out = np.empty_like(y)
        state = y[0]
        for k, value in enumerate(y):
            state = a * state + (1 - a) * value
            out[k] = state
        y = out
    return {"time": t, "det": y + ripple * np.sin(2 * math.pi * 11e9 * t)}


# DETECTOR FIT

@pytest.mark.parametrize("taus", [(1.0e-9, 4.0e-9), (4.0e-9, 1.0e-9)])
def test_detector_levels_and_poles(taus):
    levels = [0.03 - 0.006 * k for k in range(len(calmodel.SCHEDULE))]
    levels[3], levels[7] = 0.08, -0.05  # unequal steps both ways
    found, poles, rms = calmodel.fit_detector(two_pole_record(levels, taus))
    for (code, _), level in zip(calmodel.SCHEDULE, levels):
        assert found[code] == pytest.approx(level, abs=0.3e-3)
    assert poles[0] == pytest.approx(1.0e-9, rel=0.1)
    assert poles[1] == pytest.approx(4.0e-9, rel=0.1)
    assert rms < 2e-3


def test_detector_fit_rejects_a_flat_record():
    record = {"time": np.arange(0, calmodel.T_STOP, STEP)}
    record["det"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        calmodel.fit_detector(record)


# DAC AND PHASE FITS

def dac_record(tau):
    t = np.arange(0, calmodel.T_STOP + STEP / 2, STEP)
    t_jump = calmodel.SCHEDULE[calmodel.DAC_JUMP][1] + 0.1e-9
    after = t >= t_jump
    trim = np.full_like(t, 0.50)
    trim[after] = 0.31 + 0.19 * np.exp(-(t[after] - t_jump) / tau)
    return {"time": t, "trim_i": trim}


def test_dac_taps_and_time_constant():
    codes = {code: {"trim_i": 0.2 + 4.7e-3 * code, "trim_q": 0.2 + 4.7e-3 * (64 - code)}
             for code, _ in calmodel.SCHEDULE}
    codes[20]["trim_i"] = 9.0  # held out, so it must not move the fit
    v0, lsb, tau = calmodel.fit_dac(dac_record(0.6e-9), codes)
    assert v0 == pytest.approx(0.2, abs=1e-6)
    assert lsb == pytest.approx(4.7e-3, rel=1e-6)
    assert tau == pytest.approx(0.6e-9, rel=0.02)


def test_phase_polynomial_is_recovered():
    lsb = 4.7e-3
    truth = [-6.0, 90.0, 18.0, -420.0, -85.0, 1100.0]
    codes = {}
    for code, _ in calmodel.SCHEDULE:
        x = lsb * (2 * code - 64)
        codes[code] = {"phase": 90 + sum(c * x ** k for k, c in enumerate(truth))}
    coefficients, worst = calmodel.fit_phase(codes, lsb)
    assert coefficients[0] == pytest.approx(truth[0], abs=1e-6)
    assert coefficients[1] == pytest.approx(truth[1], rel=1e-6)
    assert worst < 1e-6


# CODE SEQUENCE

def test_select_sources_follow_the_schedule():
    vdd = 1.2
    lines = {}
    for text in calmodel.select_sources(vdd).splitlines():
        name, _, _, pwl = text.split(" ", 3)
        values = [float(v) for v in pwl[4:-1].split()]
        lines[name[1:]] = (np.array(values[0::2]), np.array(values[1::2]))
    assert len(lines) == 16
    for code, t_end in calmodel.SCHEDULE:
        when = t_end - 1e-9
        low = {name for name, (t, v) in lines.items() if np.interp(when, t, v) < vdd / 2}
        assert low == {f"seg{code >> 3}", f"fine{code & 7}"}


# PRINTED VALUES

def test_printed_value_is_read():
    assert calmodel.printed("x\ntrip_v = -6.1e-06\n", "trip_v") == pytest.approx(-6.1e-6)


@pytest.mark.parametrize("text", ["", "trip_v = \n", "trip_v = abc\n", "trip = 1\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(MeasurementError):
        calmodel.printed(text, "trip_v")
