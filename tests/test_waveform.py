import math
from pathlib import Path

import numpy as np
import pytest

from measurement import (
    MeasurementError,
    crossings,
    envelope_t90,
    frequency,
    imbalance_db,
    iq_phase_deg,
    mean_over_periods,
    read_wrdata,
    sine_fit,
    time_to_fraction,
    worst,
    worst_by,
)

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 5.5e9
PHASE_TOL = 0.05  # degrees


def load(name):
    return read_wrdata(CASES / name)


def iq(name):
    data = load(name)
    return data["time"], data["v(i)"], data["v(q)"]


# READING

def test_ngspice_wrdata_is_read():
    data = load("wrdata_pair.out")
    assert list(data) == ["time", "v(i)", "v(q)"]
    t = data["time"]
    assert len(t) == 1008
    assert t[0] == 0.0
    assert t[-1] == pytest.approx(2e-9, rel=1e-9)
    assert np.all(np.diff(t) > 0)

    # sources are 0.4 sin(wt) and 0.36 sin(wt - 84 deg)
    assert np.allclose(data["v(i)"], 0.4 * np.sin(2 * math.pi * FREQ * t), atol=1e-6)
    expected_q = 0.36 * np.sin(2 * math.pi * FREQ * t - math.radians(84))
    assert np.allclose(data["v(q)"], expected_q, atol=1e-6)


def test_ngspice_wrdata_is_measured():
    t, vi, vq = iq("wrdata_pair.out")
    assert iq_phase_deg(t, vi, vq) == pytest.approx(84.0, abs=PHASE_TOL)

    fit_i, fit_q = sine_fit(t, vi), sine_fit(t, vq)
    assert fit_i.amplitude == pytest.approx(0.40, abs=1e-3)
    assert fit_q.amplitude == pytest.approx(0.36, abs=1e-3)
    assert fit_i.phase == pytest.approx(-math.pi / 2, abs=math.radians(PHASE_TOL))
    assert fit_i.frequency == pytest.approx(FREQ, rel=1e-4)
    assert imbalance_db(fit_i.amplitude, fit_q.amplitude) == pytest.approx(0.915, abs=0.005)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.out")


@pytest.mark.parametrize("name, reason", [
    ("empty.dat", "empty"),
    ("binary.dat", "cannot read"),
    ("no_header.dat", "header"),
    ("garbled_header.dat", "header"),
    ("non_numeric.dat", "non-numeric"),
    ("ragged.dat", "row 3"),
    ("one_row.dat", "fewer than 2 rows"),
    ("time_backwards.dat", "does not increase"),
])
def test_garbled_file_raises(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        load(name)


# CROSSINGS AND FREQUENCY

def test_crossing_edges():
    t, vi, _ = iq("wrdata_pair.out")
    period = 1 / FREQ
    rising = crossings(t, vi, rising=True)
    falling = crossings(t, vi, rising=False)

    # the sample at t = 0 sits on the level and starts no rising edge
    assert np.allclose(rising, period * np.arange(1, 11), atol=0.1e-12)
    assert np.allclose(falling, period * (np.arange(11) + 0.5), atol=0.1e-12)


def test_frequency_of_known_sine():
    t, vi, vq = iq("iq_lag90.dat")
    assert frequency(t, vi) == pytest.approx(FREQ, rel=2e-4)
    assert frequency(t, vq) == pytest.approx(FREQ, rel=2e-4)


def test_frequency_window():
    t, vi, _ = iq("iq_lag90.dat")
    assert frequency(t, vi, t_start=0.1e-9, t_stop=0.7e-9) == pytest.approx(FREQ, rel=2e-4)
    with pytest.raises(MeasurementError, match="two cycles"):
        frequency(t, vi, t_start=0.1e-9, t_stop=0.4e-9)


# PHASE AND AMPLITUDE

@pytest.mark.parametrize("lag", [84, 90, 96])
def test_phase_of_known_pair(lag):
    t, vi, vq = iq(f"iq_lag{lag}.dat")
    assert iq_phase_deg(t, vi, vq) == pytest.approx(lag, abs=PHASE_TOL)


@pytest.mark.parametrize("lag", [84, 90, 96])
def test_swapped_pair_flips_sign(lag):
    t, vi, vq = iq(f"iq_lag{lag}.dat")
    assert iq_phase_deg(t, vq, vi) == pytest.approx(-lag, abs=PHASE_TOL)


def test_sine_fit_of_known_pair():
    t, vi, vq = iq("iq_lag84.dat")
    fit_i, fit_q = sine_fit(t, vi), sine_fit(t, vq)

    # fundamentals 0.60 cos(wt + 0.7) + 3 mV and 0.54 cos(wt + 0.7 - 84 deg) - 2 mV
    assert fit_i.amplitude == pytest.approx(0.60, abs=1e-3)
    assert fit_q.amplitude == pytest.approx(0.54, abs=1e-3)
    assert fit_i.offset == pytest.approx(0.003, abs=3e-4)
    assert fit_q.offset == pytest.approx(-0.002, abs=3e-4)
    assert fit_i.frequency == pytest.approx(FREQ, rel=1e-4)
    assert math.degrees(fit_i.phase) == pytest.approx(math.degrees(0.7), abs=PHASE_TOL)
    assert math.degrees(fit_q.phase) == pytest.approx(math.degrees(0.7) - 84, abs=PHASE_TOL)


def test_record_cut_mid_cycle():
    t, vi, vq = iq("iq_cut.dat")
    assert iq_phase_deg(t, vi, vq) == pytest.approx(87.5, abs=PHASE_TOL)
    assert iq_phase_deg(t, vq, vi) == pytest.approx(-87.5, abs=PHASE_TOL)
    fit_i = sine_fit(t, vi)
    assert fit_i.amplitude == pytest.approx(0.60, abs=1e-3)
    assert fit_i.frequency == pytest.approx(FREQ, rel=1e-4)


def test_record_under_two_cycles_raises():
    t, vi, vq = iq("iq_short.dat")
    with pytest.raises(MeasurementError, match="two cycles"):
        frequency(t, vi)
    with pytest.raises(MeasurementError, match="two cycles"):
        sine_fit(t, vi)
    with pytest.raises(MeasurementError, match="two cycles"):
        sine_fit(t, vi, freq=FREQ)
    with pytest.raises(MeasurementError, match="two cycles"):
        iq_phase_deg(t, vi, vq)


# START-UP

def test_startup_t90_of_logistic_envelope():
    data = load("startup_t90.dat")

    # envelope 0.8 / (1 + exp(-(t - 5 ns) / 0.5 ns)) from enable at 1 ns
    expected = 5e-9 + 0.5e-9 * math.log(9) - 1e-9
    t90 = envelope_t90(data["time"], data["v(lo)"], t_enable=1e-9)
    assert t90 == pytest.approx(expected, abs=0.1e-9)
    t90 = envelope_t90(data["time"], data["v(lo)"], t_enable=1e-9, final_window=3e-9)
    assert t90 == pytest.approx(expected, abs=0.1e-9)


def test_startup_that_never_starts_raises():
    data = load("startup_never.dat")
    with pytest.raises(MeasurementError, match="never started"):
        envelope_t90(data["time"], data["v(lo)"], t_enable=1e-9)


def test_startup_after_record_end_raises():
    data = load("startup_late.dat")
    with pytest.raises(MeasurementError, match="before it settles"):
        envelope_t90(data["time"], data["v(lo)"], t_enable=1e-9)


@pytest.mark.parametrize("t_enable", [-1e-9, 12e-9, 20e-9])
def test_enable_outside_record_raises(t_enable):
    data = load("startup_t90.dat")
    with pytest.raises(MeasurementError, match="outside the record"):
        envelope_t90(data["time"], data["v(lo)"], t_enable=t_enable)


# BIAS SETTLING

def test_bias_time_to_fraction():
    data = load("bias_settle.dat")

    # -1.5 mA (1 - exp(-(t - 10 ns) / 4 ns)) from 10 ns
    settle = time_to_fraction(data["time"], data["i(vdd)"], t_start=10e-9)
    assert settle == pytest.approx(4e-9 * math.log(10), abs=0.05e-9)
    half = time_to_fraction(data["time"], data["i(vdd)"], t_start=10e-9, fraction=0.5,
                            final=-1.5e-3)
    assert half == pytest.approx(4e-9 * math.log(2), abs=0.05e-9)


def test_bias_record_too_short_raises():
    data = load("bias_settle.dat")
    short = data["time"] <= 18e-9
    with pytest.raises(MeasurementError, match="before it settles"):
        time_to_fraction(data["time"][short], data["i(vdd)"][short], t_start=10e-9)
    with pytest.raises(MeasurementError, match="record ends"):
        time_to_fraction(data["time"][short], data["i(vdd)"][short], t_start=10e-9,
                         final=-1.5e-3)


def test_bias_stuck_at_zero_raises():
    data = load("bias_stuck.dat")
    with pytest.raises(MeasurementError, match="never started"):
        time_to_fraction(data["time"], data["i(vdd)"], t_start=10e-9, min_final=1e-6)


def test_bias_start_outside_record_raises():
    data = load("bias_settle.dat")
    with pytest.raises(MeasurementError, match="outside the record"):
        time_to_fraction(data["time"], data["i(vdd)"], t_start=150e-9)


# WORST AND IMBALANCE

def test_imbalance_in_both_orders():
    assert imbalance_db(0.60, 0.54) == pytest.approx(0.9151, abs=1e-4)
    assert imbalance_db(0.54, 0.60) == pytest.approx(0.9151, abs=1e-4)
    assert imbalance_db(0.5, 0.5) == 0.0


@pytest.mark.parametrize("a, b", [(0.0, 0.5), (0.5, -0.1), (float("nan"), 0.5)])
def test_imbalance_of_bad_amplitude_raises(a, b):
    with pytest.raises(MeasurementError):
        imbalance_db(a, b)


def test_worst_in_both_orders():
    assert worst([0.8, -1.3]) == -1.3
    assert worst([-1.3, 0.8]) == -1.3
    assert worst([1.3, -0.8]) == 1.3
    assert worst([-0.8, 1.3]) == 1.3
    assert worst([2.0, -2.0]) == worst([-2.0, 2.0]) == 2.0


def test_worst_by_in_both_orders():
    corners = [("tt", 0.4), ("ss_cold", -1.1), ("ff_hot", 0.9)]
    assert worst_by(corners, key=lambda row: row[1]) == ("ss_cold", -1.1)
    assert worst_by(corners[::-1], key=lambda row: row[1]) == ("ss_cold", -1.1)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.3, float("nan")])


# MEANS

def test_mean_over_periods_takes_out_the_ripple():
    # a level with a ripple at twice the LO frequency, sampled unevenly as ngspice does
    t = np.sort(np.concatenate((np.arange(0, 10e-9, 5e-12), np.arange(4e-9, 4.2e-9, 0.5e-12))))
    v = 0.02 + 0.005 * np.cos(2 * np.pi * 2 * FREQ * t + 0.3)
    mean = mean_over_periods(t, v, 8e-9, 1e-9, FREQ)
    assert mean == pytest.approx(0.02, abs=1e-6)
    fixed = np.mean(v[(t >= 7e-9) & (t <= 8e-9)])
    assert abs(fixed - 0.02) > 10 * abs(mean - 0.02)


def test_mean_over_periods_outside_the_record_raises():
    t = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(MeasurementError):
        mean_over_periods(t, np.ones_like(t), 1.5e-9, 2e-9, FREQ)
    with pytest.raises(MeasurementError):
        mean_over_periods(t, np.ones_like(t), 1e-9, 0.5e-9, 0.0)
