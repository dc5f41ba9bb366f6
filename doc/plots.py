#!/usr/bin/env python3
# Datasheet curves
# Generates the datasheet's PNG plots in doc/images (committed) from the run
# folders of the last signoff run of signoff/photon.toml (make datasheet), or
# the named plots alone from the run folders of a signoff sim run.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
UNIT_INTERVAL_S = 0.8e-9
DATA_START_S = 760e-9
LOS_LIGHT_S = (760e-9, 1572.8e-9)
SIZE = (5.6, 3.4)


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def table(path, columns):
    """Numeric columns of a wrdata file with a header line."""
    if not os.path.exists(path):
        fail(f"{path} is missing; run make test first")
    with open(path, encoding="ascii") as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header[:len(columns)] != list(columns) or not rows:
        fail(f"{path} does not hold the columns {', '.join(columns)}")
    try:
        data = np.array([[float(word) for word in row[:len(columns)]] for row in rows])
    except ValueError:
        fail(f"{path} holds a line that is not numbers")
    return [data[:, index] for index in range(len(columns))]


def run_folder(signoff_run, corner, bench):
    return os.path.join(signoff_run, "spec", bench, corner)


def save(figure, images, name):
    path = os.path.join(images, name)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


# Transimpedance against frequency, extracted blocks
def transimpedance(runs, images):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, zt = table(os.path.join(run_folder(runs, corner, "ac"), "zt.txt"), ("frequency", "zt"))
        axes.semilogx(frequency, 20 * np.log10(zt), color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dB ohm)")
    axes.set_ylim(40, 75)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Photocurrent to slicer input, extracted blocks")
    save(figure, images, "transimpedance.png")


# Input-referred noise density, extracted blocks
def noise(runs, images):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, corner, "noise"), "noise.txt")
        frequency, density = table(path, ("frequency", "input_density"))
        axes.semilogx(frequency, density * 1e12, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Input-referred current noise, extracted blocks")
    save(figure, images, "noise_density.png")


# Slicer input folded on two unit intervals
def eye(runs, images, bench, corner, amplitude, name):
    path = os.path.join(run_folder(runs, corner, bench), "slicer_input.txt")
    time, value = table(path, ("time", "slicer_input"))
    keep = time >= DATA_START_S
    time, value = time[keep] - DATA_START_S, value[keep] * 1000
    phase = np.mod(time, 2 * UNIT_INTERVAL_S)
    trace = np.floor(time / (2 * UNIT_INTERVAL_S))
    figure, axes = plt.subplots(figsize=SIZE)
    for index in np.unique(trace):
        select = trace == index
        order = np.argsort(phase[select])
        axes.plot(phase[select][order] * 1e12, value[select][order], color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("rep_out - tia_out (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Slicer input, PRBS7 at 1.25 Gb/s, {amplitude}, {corner}, extracted blocks")
    save(figure, images, name)


# PRBS15 eye of the model as a density
def model_eye(runs, images):
    path = os.path.join(run_folder(runs, "tt", "model"), "eye_density.txt")
    time, level, count = table(path, ("time_s", "level_v", "count"))
    phases, levels = np.unique(time), np.unique(level)
    if len(phases) * len(levels) != len(count):
        fail(f"{path} is not a full grid of phases and levels")
    density = count.reshape(len(phases), len(levels)).T
    figure, axes = plt.subplots(figsize=SIZE)
    axes.pcolormesh(phases * 1e12, levels * 1000, np.log10(1 + density), cmap="Blues", shading="nearest")
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("rep_out - tia_out (mV)")
    axes.set_title("Model, PRBS15 at 1.25 Gb/s, 20 uA, noise added, tt")
    save(figure, images, "eye_prbs15_model.png")


# Calibration code and flags at the start of the link run
def calibration(runs, images):
    path = os.path.join(run_folder(runs, "tt", "link20"), "calibration.txt")
    time, code, done, error = table(path, ("time", "code_value", "done_value", "err_value"))
    keep = time <= DATA_START_S
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[keep] * 1e9, code[keep], color="tab:blue")
    upper.set_ylabel("DAC code")
    upper.grid(True, alpha=0.3)
    upper.set_title("Calibration at tt, no light, extracted blocks")
    lower.plot(time[keep] * 1e9, done[keep], color="tab:green", label="cal_done")
    lower.plot(time[keep] * 1e9, error[keep], color="tab:red", label="cal_err")
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("Logic level")
    lower.legend(loc="center left")
    lower.grid(True, alpha=0.3)
    save(figure, images, "calibration.png")


# Loss of signal at tt: light, dout, los and the code
def loss_of_signal(runs, images):
    folder = run_folder(runs, "tt", "los")
    time, code, los = table(os.path.join(folder, "los_timing.txt"), ("time", "code_value", "los_value"))
    dout_time, dout = table(os.path.join(folder, "dout.txt"), ("time", "v(dout)"))
    figure, (light, output, flag, codes) = plt.subplots(4, 1, figsize=(5.6, 5.0), sharex=True,
                                                        gridspec_kw={"height_ratios": [1, 1, 1, 2]})
    on, off = LOS_LIGHT_S[0] * 1e9, LOS_LIGHT_S[1] * 1e9
    light.plot([0, on, on, off, off, time[-1] * 1e9], [0, 0, 13, 13, 0, 0], color="tab:orange")
    light.set_ylim(0, 16)
    light.set_ylabel("Light\n(uA p-p)")
    light.set_title("Loss of signal at tt, 13 uA PRBS7, extracted blocks")
    output.plot(dout_time * 1e9, dout, color="tab:blue", linewidth=0.5)
    output.set_ylabel("dout (V)")
    flag.plot(time * 1e9, los, color="tab:red")
    flag.set_ylabel("los")
    codes.plot(time * 1e9, code, color="tab:green")
    codes.set_ylabel("DAC code")
    codes.set_xlabel("Time (ns)")
    for axes in (light, output, flag, codes):
        axes.grid(True, alpha=0.3)
    save(figure, images, "loss_of_signal.png")


# Threshold error of every mismatch sample
def threshold(runs, images):
    path = os.path.join(runs, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"{path} is missing; run make test first")
    errors = {corner: [] for corner in CORNERS}
    with open(path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ("threshold_error", "threshold_error_slow_fast"):
                corner = record["where"].split()[0]
                errors[corner].append(float(record["value"]))
    if not all(errors.values()):
        fail(f"{path} holds no threshold samples at some corner")
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        values = errors[corner]
        axes.plot(np.full(len(values), position) + np.linspace(-0.2, 0.2, len(values)), values, "o",
                  color=COLOURS[corner], markersize=4)
    axes.axhline(1.5, color="black", linestyle="--", linewidth=1, label="limit 1.5 uA")
    axes.set_xticks(range(len(CORNERS)), [f"{corner} ({len(errors[corner])})" for corner in CORNERS])
    axes.set_ylabel("Threshold error (uA)")
    axes.set_ylim(0, 1.7)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title("Threshold error after calibration, mismatch samples")
    save(figure, images, "threshold_error.png")


PLOTS = {
    "transimpedance": transimpedance,
    "noise": noise,
    "eye_link20": lambda runs, images: eye(runs, images, "link20", "tt", "20 uA", "eye_link20.png"),
    "eye_link12": lambda runs, images: eye(runs, images, "link12", "ss_cold", "12 uA", "eye_link12.png"),
    "eye_prbs15_model": model_eye,
    "calibration": calibration,
    "loss_of_signal": loss_of_signal,
    "threshold_error": threshold,
}


def main():
    if len(sys.argv) < 3:
        fail("usage: plots.py SIGNOFF_RUN IMAGES [PLOT ...]")
    runs, images = sys.argv[1:3]
    names = sys.argv[3:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        fail(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    os.makedirs(images, exist_ok=True)
    for name in names:
        PLOTS[name](runs, images)


if __name__ == "__main__":
    main()
