import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares, minimize
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent))

from post_common import BAND, LO_FLOOR, MeasurementError, fail, figure  # noqa: E402
from post_common import compose as compose_deck  # noqa: E402
from measurement import (  # noqa: E402
    cycle_envelope, frequency, iq_phase_deg, read_wrdata, sine_fit)

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "calmodel")).resolve()

# CODE SCHEDULE
# code, end of its segment (s). Moves of 4 to 11 codes are held 8 ns, the
# 16-code move to code 0 10 ns and the jump from 63 to 24 13 ns; the phase is
# read over the last PHASE_WINDOW of each segment.
T_ENABLE = 2.05e-9
T_STOP = 111e-9
SCHEDULE = [(32, 40e-9), (40, 48e-9), (48, 56e-9), (52, 64e-9), (63, 72e-9), (24, 85e-9),
            (20, 93e-9), (16, 101e-9), (0, 111e-9)]
HELD_OUT = (20, 52)  # kept out of the fit, for model_error_deg
PHASE_WINDOW = 2e-9
CODES = 64

# FITS
PHASE_ORDER = 5  # polynomial in trim_i - trim_q
DETECTOR_ORDER = 3  # polynomial in the phase error; offset and slope are used
T_DETECTOR_FIT = 30e-9  # detector record used from here on
FIT_STEP = 20e-12
DAC_JUMP = 4  # index of the segment before the 63 to 24 jump
DETECTOR_SPAN = 5e-3  # V, least spread of the settled levels over the codes
STARTUP_FLOOR = 0.02  # share of the final amplitude where the envelope fit starts
BIAS_OK_SHARE = 0.7  # the model's bias_ok threshold on its bias state

# COMPARATOR AND MODEL
COMPARATOR_RANGE = 0.1  # V, the bisection's end points (calmodel_comparator.sp)
COMPARATOR_RESOLUTION = 20e-6  # V, the model comparator's tanh width
MODEL_ENABLE = 10.05e-9  # en in calmodel_sar.sp


class Fit(dict):
    def param_file(self):
        return "".join(f".param {name}={value:.9g}\n" for name, value in self.items())


# RUNS

def run_ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (deck.parent / log).write_text(result.stdout)
    if result.returncode != 0 or "\nError" in result.stdout:
        raise MeasurementError(f"ngspice failed on {deck.name}, see {log}")
    return result.stdout


def compose(template, includes=()):
    return compose_deck(template, RUN, includes)


def corner_includes():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set: calmodel runs under signoff") from None


def printed(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise MeasurementError(f"no value of {name} in the ngspice output")


# CORE RUN

def select_sources(vdd):
    """PWL complement drives of the 16 select lines, following SCHEDULE."""
    lines = []
    for group, shift in (("seg", 3), ("fine", 0)):
        for line in range(8):
            points, t_start = [], 0.0
            for code, t_end in SCHEDULE:
                level = 0.0 if (code >> shift) & 7 == line else vdd
                if not points:
                    points.append((0.0, level))
                elif points[-1][1] != level:
                    points.append((t_start + 0.1e-9, level))
                points.append((t_end, level))
                t_start = t_end
            pwl = " ".join(f"{t:.4g} {v:.4g}" for t, v in points)
            lines.append(f"v{group}{line} {group}{line}_n 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def core_run(vdd):
    (RUN / "calmodel_codes.spice").write_text(select_sources(vdd))
    run_ngspice(compose("calmodel_core.sp", corner_includes()), "calmodel_core.log")
    record = read_wrdata(RUN / "calmodel_core.txt")
    if record["time"][-1] < T_STOP - 1e-12:
        raise MeasurementError(f"core record ends at {1e9 * record['time'][-1]:.1f} ns")
    return record


def measure_codes(record):
    t, lo_i, lo_q = record["time"], record["lo_i"], record["lo_q"]
    codes = {}
    for code, t_end in SCHEDULE:
        t_start = t_end - PHASE_WINDOW
        inside = (t >= t_start) & (t <= t_end)
        amplitude = min(sine_fit(t, lo_i, t_start, t_end).amplitude,
                        sine_fit(t, lo_q, t_start, t_end).amplitude)
        if amplitude < LO_FLOOR:
            raise MeasurementError(f"LO {amplitude:.3f} V at code {code}, under {LO_FLOOR} V")
        codes[code] = {
            "phase": iq_phase_deg(t, lo_i, lo_q, t_start, t_end),
            "freq": frequency(t, lo_i, t_start, t_end),
            "amp": amplitude,
            "trim_i": float(np.mean(record["trim_i"][inside])),
            "trim_q": float(np.mean(record["trim_q"][inside])),
        }
    for code, values in codes.items():
        if not BAND[0] <= values["freq"] <= BAND[1]:
            raise MeasurementError(
                f"code {code} runs at {values['freq'] / 1e9:.4f} GHz, outside the band")
    return codes


def fit_detector(record):
    """Settled detector level of each code and the two poles of its response.

    The detector record from T_DETECTOR_FIT on is fitted as the code's static
    level through two cascaded poles, with two decaying terms for the state at
    the start of the fit. For given poles the levels are a linear least-squares
    problem; the poles are found around it.
    """
    t = np.arange(T_DETECTOR_FIT, T_STOP, FIT_STEP)
    det = np.interp(t, record["time"], record["det"])
    starts = [T_DETECTOR_FIT] + [t_end + 0.05e-9 for _, t_end in SCHEDULE[:-1]]
    ends = [t_end + 0.05e-9 for _, t_end in SCHEDULE]
    inputs = [((t >= a) & (t < b)).astype(float) for a, b in zip(starts, ends)]

    def basis(taus):
        columns = []
        for index, u in enumerate(inputs):
            y = u
            for tau in taus:
                a = math.exp(-FIT_STEP / tau)
                zi = [a * (1.0 if index == 0 else 0.0)]
                y, _ = lfilter([1 - a], [1, -a], y, zi=zi)
            columns.append(y)
        for tau in taus:
            columns.append(np.exp(-(t - t[0]) / tau))
        return np.column_stack(columns)

    def residual(log_taus):
        matrix = basis(np.exp(log_taus))
        solution, *_ = np.linalg.lstsq(matrix, det, rcond=None)
        return det - matrix @ solution, solution

    best = minimize(lambda x: float(np.sum(residual(x)[0] ** 2)),
                    np.log([1e-9, 4e-9]), method="Nelder-Mead",
                    options={"maxiter": 400, "xatol": 1e-3, "fatol": 1e-12})
    taus = sorted(np.exp(best.x))
    error, solution = residual(np.log(taus))
    if not (0.05e-9 < taus[0] and taus[1] < 30e-9):
        raise MeasurementError(f"detector poles {taus} outside 0.05 to 30 ns")
    levels = {code: float(solution[index]) for index, (code, _) in enumerate(SCHEDULE)}
    if np.ptp(list(levels.values())) < DETECTOR_SPAN:
        raise MeasurementError("the detector does not follow the code")
    return levels, taus, float(np.sqrt(np.mean(error ** 2)))


def fit_dac(record, codes):
    """Linear string taps, and the time constant of trim_i across the 63 to 24 jump."""
    fit_codes = [code for code in codes if code not in HELD_OUT]
    rows = [(1.0, code) for code in fit_codes] + [(1.0, CODES - code) for code in fit_codes]
    values = [codes[c]["trim_i"] for c in fit_codes] + [codes[c]["trim_q"] for c in fit_codes]
    (v0, lsb), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)

    t, trim = record["time"], record["trim_i"]
    t_jump = SCHEDULE[DAC_JUMP][1] + 0.1e-9
    inside = (t >= t_jump) & (t <= SCHEDULE[DAC_JUMP + 1][1])
    x, y = t[inside] - t_jump, trim[inside]
    try:
        (_, _, tau), _ = curve_fit(lambda x, f, h, tau: f + h * np.exp(-x / tau), x, y,
                                   p0=(y[-1], y[0] - y[-1], 1e-9), maxfev=4000)
    except RuntimeError as error:
        raise MeasurementError(f"DAC settling fit failed: {error}") from error
    if not 0 < tau < 20e-9:
        raise MeasurementError(f"DAC time constant {tau:.3g} s out of range")
    return float(v0), float(lsb), float(tau)


def fit_phase(codes, lsb):
    fit_codes = [code for code in codes if code not in HELD_OUT]
    x = np.array([lsb * (2 * code - CODES) for code in fit_codes])
    y = np.array([codes[code]["phase"] - 90.0 for code in fit_codes])
    coefficients = np.polyfit(x, y, PHASE_ORDER)[::-1]
    fitted = np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.max(np.abs(fitted - y)))


def fit_startup(record, vdd, amp_final):
    """Bias time constant from bias_ok, then the envelope's growth and seed."""
    t = record["time"]
    above = np.flatnonzero(record["bias_ok"] > 0.5 * vdd)
    if not len(above):
        raise MeasurementError("bias_ok never rises")
    t_ok = float(t[above[0]] - T_ENABLE)
    tau_bias = t_ok / math.log(1 / (1 - BIAS_OK_SHARE))

    # The cycle envelope (half the peak-to-peak) of the limited LO lies under
    # its fundamental, so it is scaled to amp_final by its own level before
    # the first code move.
    enabled = t >= T_ENABLE
    times, peaks = cycle_envelope(t[enabled], record["lo_i"][enabled])
    times = times - T_ENABLE
    before_move = times < SCHEDULE[0][1] - T_ENABLE
    if before_move.sum() < 40:
        raise MeasurementError("too few LO cycles in the start-up")
    peaks = peaks * amp_final / np.mean(peaks[before_move][-20:])
    use = before_move & (peaks > STARTUP_FLOOR * amp_final)
    times, peaks = times[use], peaks[use]
    t90 = float(times[np.argmax(peaks >= 0.9 * amp_final)])

    def envelope(params, at):
        tau, seed = np.exp(params)
        step = 5e-12
        grid = np.arange(t_ok, at.max() + step, step)
        amp = np.zeros_like(grid)
        for k in range(1, len(grid)):
            a = amp[k - 1]
            amp[k] = a + step * (a + seed) / tau * (1 - (a / amp_final) ** 2)
        return np.interp(at, grid, amp, left=0.0)

    guess = np.log([3e-9, 1e-3])
    best = least_squares(lambda p: np.log(envelope(p, times) + 1e-6) - np.log(peaks), guess,
                         max_nfev=60)
    tau_grow, seed = np.exp(best.x)
    return tau_bias, float(tau_grow), float(seed), t_ok, t90


# COMPARATOR RUN

def comparator_offset():
    text = run_ngspice(compose("calmodel_comparator.sp", corner_includes()),
                       "calmodel_comparator.log")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    at_low, at_high = printed(text, "dec_at_low_v"), printed(text, "dec_at_high_v")
    trip = printed(text, "trip_v")
    if at_low > 0.5 * vdd or at_high < 0.5 * vdd:
        # the trip point lies outside the range: the bisection ends at its bound
        print(f"comparator does not change its decision within +-{COMPARATOR_RANGE} V "
              f"(dec {at_low:.2f} V at the low end, {at_high:.2f} V at the high end)")
    return trip


# MODEL RUNS

def model_runs(fit):
    (RUN / "calmodel.param").write_text(fit.param_file())
    curve_text = run_ngspice(compose("calmodel_curve.sp"), "calmodel_curve.log")
    del curve_text
    table = np.loadtxt(RUN / "calmodel_curve.txt", ndmin=2)
    curve = {int(round(code)): float(phase) for code, phase in table[:, :2]}
    if sorted(curve) != list(range(CODES)):
        raise MeasurementError("the model curve does not hold every code")
    text = run_ngspice(compose("calmodel_sar.sp"), "calmodel_sar.log")
    return curve, {name: printed(text, name)
                   for name in ("residual_deg", "error_before_deg", "final_code", "done_ns")}


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        record = core_run(vdd)
        codes = measure_codes(record)
        levels, (tau_fast, tau_slow), detector_rms = fit_detector(record)
        v0, lsb, tau_dac = fit_dac(record, codes)
        phase_coefficients, phase_fit_error = fit_phase(codes, lsb)
        errors = np.array([codes[code]["phase"] - 90.0 for code, _ in SCHEDULE])
        outputs = np.array([levels[code] for code, _ in SCHEDULE])
        detector = np.polyfit(errors, outputs, DETECTOR_ORDER)[::-1]
        amp_final = float(np.mean([values["amp"] for values in codes.values()]))
        tau_bias, tau_grow, seed, t_ok, t90 = fit_startup(record, vdd, amp_final)
        trip = comparator_offset()
    except MeasurementError as error:
        fail(str(error))

    fit = Fit(vdd=vdd, tau_bias=tau_bias, dac_v0=v0, dac_lsb=lsb, tau_dac=tau_dac)
    fit.update({f"ph{k}": float(c) for k, c in enumerate(phase_coefficients)})
    fit.update(tau_phase=max(tau_fast - tau_dac, 0.1e-9), amp_final=amp_final, amp_seed=seed,
               tau_grow=tau_grow, tau_off=5e-9, det_offset=float(detector[0]),
               det_gain=float(detector[1]), tau_det=tau_slow, cmp_offset=-trip,
               cmp_res=COMPARATOR_RESOLUTION)

    # code, transistor phase, 1 where held out; for the datasheet's plot
    np.savetxt(RUN / "calmodel_points.txt",
               [(code, codes[code]["phase"], code in HELD_OUT) for code in sorted(codes)],
               fmt=("%d", "%.4f", "%d"))
    for code, values in sorted(codes.items()):
        mark = " (held out)" if code in HELD_OUT else ""
        print(f"code {code}: {values['phase']:.3f} deg, detector {1e3 * levels[code]:.3f} mV, "
              f"trim {values['trim_i']:.4f} / {values['trim_q']:.4f} V, "
              f"{values['freq'] / 1e9:.4f} GHz, {values['amp']:.3f} V{mark}")
    print(f"detector poles {1e9 * tau_fast:.2f} and {1e9 * tau_slow:.2f} ns, "
          f"rms error {1e3 * detector_rms:.2f} mV; phase fit within {phase_fit_error:.3f} deg")
    print(f"bias_ok {1e9 * t_ok:.1f} ns, LO t90 {1e9 * t90:.1f} ns after enable")
    print(f"comparator trip point {1e6 * trip:.1f} uV")
    for name, value in fit.items():
        print(f"model {name} = {value:.6g}")

    try:
        curve, sar = model_runs(fit)
    except MeasurementError as error:
        fail(str(error))
    model_error = max(abs(curve[code] - codes[code]["phase"]) for code in HELD_OUT)
    for code in HELD_OUT:
        print(f"held-out code {code}: transistors {codes[code]['phase']:.3f} deg, "
              f"model {curve[code]:.3f} deg")
    print(f"model SAR: final code {sar['final_code']:.0f}, cal_done {sar['done_ns']:.1f} ns")
    try:
        trace = read_wrdata(RUN / "calmodel_trace.txt")
    except MeasurementError as error:
        fail(str(error))
    reached = trace["time"][trace["v(amp)"] >= 0.9 * fit["amp_final"]]
    model_t90 = f"{1e9 * (reached[0] - MODEL_ENABLE):.1f} ns" if len(reached) else "never"
    print(f"LO t90: transistors {1e9 * t90:.1f} ns, model {model_t90}")

    figure("residual_deg", sar["residual_deg"])
    figure("error_before_deg", sar["error_before_deg"])
    figure("model_error_deg", model_error)
    figure("detector_gain_mv_deg", -1e3 * fit["det_gain"])
    figure("comparator_offset_mv", -1e3 * trip)


if __name__ == "__main__":
    main()
