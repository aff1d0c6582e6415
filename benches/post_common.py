"""Shared steps of the benches' post scripts."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measurement import MeasurementError, iq_phase_deg, read_wrdata, sine_fit  # noqa: E402

LO_FLOOR = 0.5  # V peak differential at the end of a record
RECORD_AFTER_ENABLE = 100e-9
BAND = (5.15e9, 5.825e9)  # U-NII, where the LO is judged
UPPER = (5.5e9, 5.825e9)  # halves of the band for the chain's two channels
LOWER = (5.15e9, 5.5e9)
LEAST_ERROR_BEFORE = 3.0  # deg; a smaller skew could not show a failed correction


def load(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return read_wrdata(folder / name)


def fail(message):
    print(f"no figure: {message}", file=sys.stderr)
    sys.exit(1)


def window(t, t_stop, length):
    if t_stop > t[-1] + 1e-12:
        raise MeasurementError(f"window ends at {t_stop:.3g} s, after the record")
    return t_stop - length, t_stop


def check_record(t, t_enable, vectors):
    """The R7 rules: the record runs long enough and the LO is up at its end."""
    if t[-1] - t_enable < RECORD_AFTER_ENABLE:
        raise MeasurementError(
            f"record ends {1e9 * (t[-1] - t_enable):.1f} ns after enable, under 100 ns")
    t_start = t[-1] - 3e-9
    for name, v in vectors.items():
        amplitude = sine_fit(t, v, t_start, t[-1]).amplitude
        if amplitude < LO_FLOOR:
            raise MeasurementError(
                f"{name} is {amplitude:.3f} V peak differential at the end, under {LO_FLOOR} V")


def check_band(name, f):
    """Phase, amplitude and calibration mean nothing outside the band the LO serves."""
    print(f"{name}: {f / 1e9:.4f} GHz")
    if not BAND[0] <= f <= BAND[1]:
        raise MeasurementError(
            f"{name} runs at {f / 1e9:.4f} GHz, outside {BAND[0] / 1e9} to {BAND[1] / 1e9} GHz")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def in_half(name, f, half):
    """The band check, and the half of the band that a chain bench calibrates in."""
    check_band(name, f)
    if not half[0] <= f <= half[1]:
        raise MeasurementError(f"{name} at {f / 1e9:.4f} GHz is outside "
                               f"{half[0] / 1e9} to {half[1] / 1e9} GHz")


def phase_error(t, lo_i, lo_q, t_start, t_stop):
    """I/Q phase error in degrees; a phase outside 45 to 135 degrees is the wrong mode."""
    phase = iq_phase_deg(t, lo_i, lo_q, t_start, t_stop)
    if not 45 < phase < 135:
        raise MeasurementError(
            f"Q lags I by {phase:.1f} degrees from {1e9 * t_start:.0f} ns, the wrong mode")
    return phase - 90


def load_chain(name, t_enable):
    """A whole-chain record, held to the record rules, and the logic level of its en."""
    record = load(name)
    check_record(record["time"], t_enable, {"lo_i": record["lo_i"], "lo_q": record["lo_q"]})
    return record, 0.5 * float(np.max(record["enable"]))


def compose(template, run, includes=()):
    """The bench template, with the given includes after its title line, written to run."""
    root = Path.cwd()
    lines = (root / "benches" / template).read_text().replace("$ROOT", str(root)).splitlines()
    deck = Path(run) / template
    deck.write_text("\n".join([lines[0], *(f".include {path}" for path in includes),
                               *lines[1:]]) + "\n")
    return deck
