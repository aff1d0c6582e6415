"""Generates every waveform case in this folder for the measurement tests.

The .dat files are synthetic records in the ngspice wrdata layout, with noise from a
fixed seed. wrdata_pair.out is written by ngspice 45 from wrdata_pair.cir. Rerun
`python3 make_cases.py` in this folder to rewrite them all.
"""

import math
import subprocess
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQ = 5.5e9
OMEGA = 2 * math.pi * FREQ
rng = np.random.default_rng(55)


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(HERE / name, "w") as handle:
        handle.write(" " + " ".join(f"{key:<15}" for key in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_text(name, text):
    (HERE / name).write_text(text)


def lo_wave(angle):
    """LO-like waveform whose fundamental is cos(angle) with unit amplitude."""
    return np.cos(angle) + 0.05 * np.cos(3 * angle + 0.4)


def noise(count, rms):
    return rms * rng.standard_normal(count)


# I/Q PAIRS

def iq_pair(name, lag_deg, cycles, start_phase, step=2e-12):
    t = np.arange(0.0, cycles / FREQ, step)
    angle = OMEGA * t + start_phase
    vi = 0.60 * lo_wave(angle) + 0.003 + noise(len(t), 5e-4)
    vq = 0.54 * lo_wave(angle - math.radians(lag_deg)) - 0.002 + noise(len(t), 5e-4)
    write(name, {"time": t, "v(i)": vi, "v(q)": vq})


iq_pair("iq_lag84.dat", 84.0, 5.3, 0.7)
iq_pair("iq_lag90.dat", 90.0, 5.3, 0.7)
iq_pair("iq_lag96.dat", 96.0, 5.3, 0.7)
iq_pair("iq_cut.dat", 87.5, 2.6, 2.2)
iq_pair("iq_short.dat", 90.0, 1.7, 2.2)


# START-UP

def startup(name, envelope, stop, step=5e-12):
    t = np.arange(0.0, stop + step / 2, step)
    v = envelope(t) * lo_wave(OMEGA * t) + noise(len(t), 1e-3)
    write(name, {"time": t, "v(lo)": v})


def logistic(final, middle, tau, enable=1e-9):
    def envelope(t):
        return np.where(t >= enable, final / (1 + np.exp(-(t - middle) / tau)), 0.0)
    return envelope


def decaying(start, tau, enable=1e-9):
    def envelope(t):
        return np.where(t >= enable, start * np.exp(-(t - enable) / tau), 0.0)
    return envelope


startup("startup_t90.dat", logistic(0.8, 5e-9, 0.5e-9), 12e-9)
startup("startup_never.dat", decaying(0.05, 3e-9), 12e-9)
startup("startup_late.dat", logistic(1.2, 11.3e-9, 0.2e-9), 12e-9)


# BIAS SETTLING

t = np.arange(0.0, 120e-9 + 5e-11, 1e-10)
current = np.where(t >= 10e-9, -1.5e-3 * (1 - np.exp(-(t - 10e-9) / 4e-9)), 0.0)
write("bias_settle.dat", {"time": t, "i(vdd)": current})

t = np.arange(0.0, 120e-9 + 5e-10, 1e-9)
write("bias_stuck.dat", {"time": t, "i(vdd)": -2e-9 + noise(len(t), 1e-10)})


# BROKEN FILES

write_text("empty.dat", "")
(HERE / "binary.dat").write_bytes(bytes(range(256)))
write_text("no_header.dat", " 0.00000000e+00  1.0e-01 \n 1.00000000e-12  2.0e-01 \n")
write_text("garbled_header.dat", " time  v(i)  v(i) \n 0.0  0.1  0.2 \n 1.0e-12  0.2  0.3 \n")
write_text("non_numeric.dat", " time  v(i) \n 0.0  0.1 \n 1.0e-12  0.2x \n 2.0e-12  0.3 \n")
write_text("ragged.dat", " time  v(i)  v(q) \n 0.0  0.1  0.2 \n 1.0e-12  0.2 \n 2.0e-12  0.3  0.4 \n")
write_text("one_row.dat", " time  v(i) \n 0.0  0.1 \n")
write_text("time_backwards.dat", " time  v(i) \n 0.0  0.1 \n 2.0e-12  0.2 \n 1.0e-12  0.3 \n")


# NGSPICE WRDATA

subprocess.run(["ngspice", "-b", "wrdata_pair.cir"], cwd=HERE, check=True,
               stdout=subprocess.DEVNULL)
