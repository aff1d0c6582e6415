"""usage: python3 doc/plot_datasheet.py RUN SWEEP OUT
       python3 doc/plot_datasheet.py --rows RUN CORE_RUN
       python3 doc/plot_datasheet.py --image-rejection RUN

RUN: a signoff output folder of nuthatch_lo, SWEEP: the folder of make trim-sweep,
OUT: the folder for the PNG files. --rows prints the datasheet's table of rows from
the spec/table.md of RUN and of CORE_RUN (the folder of qvco_core). --image-rejection
prints the image rejection that RUN's worst phase error after calibration and amplitude
imbalance give at each corner, from its spec/values.csv.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measurement import cycle_envelope, frequency, iq_phase_deg, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STYLE = {"tt": "k-", "ss_cold": "b--", "ss_hot": "r-.", "ff_hot": "g:"}
SIZE = (6.4, 3.6)
DPI = 100
BAND = (5.15, 5.825)

# tune bench: band, control end, segment end (s), as in benches/post_tune.py
TUNE_SEGMENTS = [(0, -0.6, 60e-9), (0, 0.6, 80e-9), (1, 0.6, 100e-9), (1, -0.6, 120e-9),
                 (2, -0.6, 140e-9), (2, 0.6, 160e-9), (3, 0.6, 180e-9), (3, -0.6, 200e-9)]
TUNE_WINDOW = 8e-9
STARTUP_ENABLE = 10.05e-9
CHAIN_ENABLE = 10.05e-9
CHAIN_WINDOW = 2e-9
CHAIN_STOP = 420e-9


def record(folder, name):
    path = folder / name
    if not path.exists():
        sys.exit(f"missing record {path}")
    return read_wrdata(path)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out / name}")


def tuning(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = record(run / "spec" / "tune" / corner, "tune.txt")
        t, lo_i = data["time"], data["lo_i"]
        for band in range(4):
            points = sorted((vtune, frequency(t, lo_i, end - TUNE_WINDOW, end) / 1e9)
                            for b, vtune, end in TUNE_SEGMENTS if b == band)
            axes.plot(*zip(*points), STYLE[corner], marker="o", ms=3,
                      label=corner if band == 0 else None)
            if corner == "tt":
                axes.annotate(f"band {band}", points[-1], xytext=(4, 0),
                              textcoords="offset points", fontsize=8)
    axes.axhspan(*BAND, color="0.9", zorder=0)
    axes.set_xlabel("vtune_p - vtune_n (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-0.7, 0.85)
    axes.legend(fontsize=8)
    axes.set_title("Tuning at the control ends, the four bands (shaded: U-NII)", fontsize=9)
    save(figure, out, "tuning.png")


def trim_sweep(sweep, out):
    figure, axes = plt.subplots(figsize=SIZE)
    pattern = re.compile(r"^code (\d+): ([-\d.]+) deg")
    found = []
    for corner in CORNERS:
        log = sweep / f"trim_sweep_{corner}" / "spec" / "trim_sweep" / corner / "post.log"
        if not log.exists():
            continue
        points = [(int(m[1]), float(m[2])) for m in map(pattern.match, log.read_text().splitlines())
                  if m]
        if len(points) != 64:
            sys.exit(f"{log} holds {len(points)} codes, not 64")
        axes.plot(*zip(*points), STYLE[corner], label=corner)
        found.append(corner)
    if not found:
        sys.exit(f"no trim sweep in {sweep}")
    print(f"trim sweep corners: {', '.join(found)}")
    axes.axhline(90, color="0.6", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("I/Q phase (deg)")
    axes.legend(fontsize=8)
    axes.set_title("Phase against the trim code, make trim-sweep (band 2)", fontsize=9)
    save(figure, out, "trim_sweep.png")


def startup(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = record(run / "spec" / "startup" / corner, "startup.txt")
        times, peaks = cycle_envelope(data["time"], data["lo_i"])
        axes.plot(1e9 * (times - STARTUP_ENABLE), peaks, STYLE[corner], label=corner)
    axes.set_xlabel("time from en (ns)")
    axes.set_ylabel("LO I amplitude (V peak diff.)")
    axes.set_xlim(left=0)
    axes.legend(fontsize=8)
    axes.set_title("Start-up envelope at the mixer gates", fontsize=9)
    save(figure, out, "startup.png")


def calibration(run, out):
    data = record(run / "spec" / "chain" / "tt", "chain.txt")
    t, lo_i, lo_q, code = data["time"], data["lo_i"], data["lo_q"], data["code"]
    centres = np.arange(CHAIN_ENABLE + 30e-9, CHAIN_STOP, CHAIN_WINDOW)
    phase = [iq_phase_deg(t, lo_i, lo_q, c - CHAIN_WINDOW / 2, c + CHAIN_WINDOW / 2)
             for c in centres]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    inside = t <= CHAIN_STOP
    top.plot(1e9 * (t[inside] - CHAIN_ENABLE), code[inside], "k-")
    top.set_ylabel("trim code")
    bottom.plot(1e9 * (centres - CHAIN_ENABLE), phase, "k-")
    bottom.axhline(90, color="0.6", lw=0.8)
    bottom.set_ylabel("I/Q phase (deg)")
    bottom.set_xlabel("time from en (ns)")
    top.set_title("First calibration of the chain bench at tt (transistors, logic co-simulated)",
                  fontsize=9)
    save(figure, out, "calibration.png")


def model_against_transistors(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "calmodel" / corner
        curve = folder / "calmodel_curve.txt"
        points = folder / "calmodel_points.txt"
        if not (curve.exists() and points.exists()):
            sys.exit(f"missing calmodel records in {folder}")
        model = np.loadtxt(curve, ndmin=2)
        measured = np.loadtxt(points, ndmin=2)
        axes.plot(model[:, 0], model[:, 1], STYLE[corner], lw=1, label=f"{corner} model")
        fitted = measured[:, 2] == 0
        axes.plot(measured[fitted, 0], measured[fitted, 1], "o", mfc="none",
                  color=STYLE[corner][0], ms=4)
        axes.plot(measured[~fitted, 0], measured[~fitted, 1], "x", color=STYLE[corner][0], ms=5)
    axes.axhline(90, color="0.6", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("I/Q phase (deg)")
    axes.legend(fontsize=7)
    axes.set_title("Model (lines) against transistors (o: fitted, x: held out), calmodel",
                   fontsize=9)
    save(figure, out, "model.png")


# Benches that hold the extracted core; the others hold no part of it.
CORE_BENCHES = {"chain", "chain_recal", "calmodel", "trim", "startup", "tune", "dac_step", "core"}


def benches_by_about():
    """The bench of each row, by its about text, from the two configurations."""
    found = {}
    for name in ("nuthatch_lo.limits.toml", "nuthatch_lo.toml", "qvco_core.limits.toml",
                 "qvco_core.toml"):
        path = Path(__file__).resolve().parents[1] / "signoff" / name
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "about" in row and "figure" in row:
                found[row["about"]] = row["figure"].split(".")[0]
    return found


def source(about, status, drawn, bench=None):
    if drawn:
        return "extracted layout"
    if "(model" in about or about.startswith("Model"):
        return "model, fitted to the extracted core"
    if "sar_bench" in about.lower() or "testbench" in about or "Icarus" in about:
        return "RTL (Icarus)"
    if "OpenROAD" in about or "slack" in about or "derate" in about:
        return "RTL (stock flow)"
    if bench in CORE_BENCHES:
        return "extracted layout, other blocks schematic"
    return "schematic" if "schematic" in status else ""


def rows(run, core_run):
    bench_of = benches_by_about()
    print("| Row | Limit | Worst | Corner | Source | Status |")
    print("|---|---|---|---|---|---|")
    for folder, drawn in ((run, False), (core_run, True)):
        lines = (folder / "spec" / "table.md").read_text().splitlines()
        if len(lines) < 3 or not lines[0].startswith("| Row |"):
            sys.exit(f"no table in {folder / 'spec' / 'table.md'}")
        for line in lines[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8:
                sys.exit(f"unreadable row: {line}")
            about, limit, worst, unit, where, _, _, status = cells
            value = f"{worst} {unit}".strip() if worst else "not measured"
            bound = "reported" if limit == "no limit" else f"{limit} {unit}".strip()
            origin = source(about, status, drawn, bench_of.get(about))
            if origin == "RTL (stock flow)":
                where = "slow and fast Liberty"
            elif origin == "RTL (Icarus)":
                where = "none (logic)"
            print(f"| {about} | {bound} | {value} | {where} | {origin} | {status} |")


# IMAGE REJECTION
# Rows whose figure is the I/Q phase error after a calibration, and the amplitude row.
PHASE_ROWS = ("main_corners", "recal_phase", "residual_phase", "residual_phase_mismatch")
AMPLITUDE_ROWS = ("amp_imbalance", "amp_imbalance_mismatch")


def image_rejection_db(phase_deg, imbalance_db):
    """Image rejection of a quadrature mixer whose LO has this phase and gain error."""
    gain = 10 ** (imbalance_db / 20)
    phase = math.radians(phase_deg)
    wanted = 1 + 2 * gain * math.cos(phase) + gain ** 2
    image = 1 - 2 * gain * math.cos(phase) + gain ** 2
    return 10 * math.log10(wanted / image)


def worst_by_corner(values, names):
    """The largest value of the named rows at each corner, and the row it came from."""
    found = {}
    for row in values:
        if row["row"] not in names:
            continue
        corner = "tt, ten mismatch samples" if "sample" in row["where"] else row["where"]
        value = abs(float(row["value"]))
        if corner not in found or value > found[corner][0]:
            found[corner] = (value, row["row"])
    return found


def image_rejection(run):
    path = run / "spec" / "values.csv"
    with open(path, newline="") as handle:
        values = list(csv.DictReader(handle))
    phases, amplitudes = worst_by_corner(values, PHASE_ROWS), worst_by_corner(values, AMPLITUDE_ROWS)
    corners = [*CORNERS, "tt, ten mismatch samples"]
    missing = [c for c in corners if c not in phases or c not in amplitudes]
    if missing:
        sys.exit(f"{path}: no phase or amplitude figure at {', '.join(missing)}")
    print("| Corner | Phase error (deg) | Amplitude imbalance (dB) | Image rejection (dB) |")
    print("|---|---|---|---|")
    for corner in corners:
        (phase, phase_row), (imbalance, _) = phases[corner], amplitudes[corner]
        print(f"| {corner} | {phase:.3f} ({phase_row}) | {imbalance:.3f} | "
              f"{image_rejection_db(phase, imbalance):.1f} |")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--image-rejection":
        image_rejection(Path(sys.argv[2]))
        return
    if len(sys.argv) == 4 and sys.argv[1] == "--rows":
        rows(Path(sys.argv[2]), Path(sys.argv[3]))
        return
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, sweep, out = (Path(arg) for arg in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    trim_sweep(sweep, out)
    startup(run, out)
    calibration(run, out)
    model_against_transistors(run, out)


if __name__ == "__main__":
    main()
