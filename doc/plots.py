#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, read_printed, read_wrdata  # noqa: E402
from meas.loopgain import COLUMNS, continuous_phase, loop_gain  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "img"
CORNER = "tt_3v3_27"
LOADS = ("30p", "100p", "180p")
STEP_AT_US = 1.0
OFFSET_LIMIT_MV = 0.6
GAINS = (1, 2, 4, 8, 16, 32, 64)


class InputError(Exception):
    pass


def printed(log, names):
    """Figures that a deck echoed as "name = value" in its run.log."""
    try:
        return read_printed(log, names)
    except MeasurementError as error:
        raise InputError(str(error)) from None


def wrdata(path, columns):
    try:
        return read_wrdata(path, columns)
    except MeasurementError as error:
        raise InputError(str(error)) from None


# INPUTS

def load_loop(spec):
    data = {}
    for load in LOADS:
        folder = spec / "loop" / f"{CORNER}_cload_{load}"
        for name in ("outer", "inner"):
            table = wrdata(folder / f"tian_{name}.txt", COLUMNS)
            try:
                gain = loop_gain(table, f"{name} loop, {load}F")
            except MeasurementError as error:
                raise InputError(f"{folder}: {error}") from None
            data[load, name] = (table["frequency"], gain)
    return data


def load_step(spec):
    data = {}
    for load in LOADS:
        folder = spec / "step" / f"{CORNER}_cload_{load}"
        wave = wrdata(folder / "step_wave.txt", ("time", "out"))
        if wave["time"][-1] * 1e6 < STEP_AT_US + 4:
            raise InputError(f"{folder / 'step_wave.txt'}: ends before 4 us after the step")
        figures = printed(folder / "run.log", ("overshoot_pct", "settle_us"))
        data[load] = (wave["time"] * 1e6, wave["out"], figures)
    return data


def load_calibration(spec):
    path = spec / "whole" / CORNER / "whole_wave.txt"
    columns = ("time", "out", "inp", "en_pad", "done") + tuple(f"trim{bit}" for bit in range(6))
    return wrdata(path, columns)


def load_noise(spec):
    path = spec / "noise" / CORNER / "noise_density.txt"
    data = wrdata(path, ("frequency", "inoise_spectrum"))
    if data["frequency"][0] > 10 or data["frequency"][-1] < 1e7:
        raise InputError(f"{path}: does not span 10 Hz to 10 MHz")
    if np.any(data["inoise_spectrum"] <= 0):
        raise InputError(f"{path}: density is zero or negative")
    return data


def load_offset_draws(spec, corners):
    draws = {}
    for corner in corners:
        path = spec / "model" / corner / "offset_draws.txt"
        if not path.is_file():
            raise InputError(f"{path}: the model's offset draws are missing (no model bench in this run?)")
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if not lines or lines[0] != "offset_mv":
            raise InputError(f"{path}: first line must be the header offset_mv")
        try:
            values = np.array([float(line) for line in lines[1:]])
        except ValueError:
            raise InputError(f"{path}: a line after the header is not a number") from None
        if len(values) < 100 or not np.all(np.isfinite(values)):
            raise InputError(f"{path}: fewer than 100 draws, or a draw that is nan or inf")
        draws[corner] = values
    return draws


def load_pga(spec, corners):
    """Gain error of every pga_gain run and the -3 dB bandwidth of every gain at each corner."""
    errors = {}
    for log in sorted((spec / "pga_gain").glob("*/run.log")):
        figures = printed(log, [f"err_pct_g{gain}" for gain in GAINS])
        errors[log.parent.name] = [figures[f"err_pct_g{gain}"] for gain in GAINS]
    if not errors:
        raise InputError(f"{spec / 'pga_gain'}: no runs of the PGA gain bench")
    bandwidth = {}
    for corner in corners:
        values = []
        for code in range(1, len(GAINS) + 1):
            runs = [folder for folder in (spec / "pga_loop").glob(f"{corner}_gain_code_{code}*")
                    if folder.name in (f"{corner}_gain_code_{code}", f"{corner}_gain_code_{code}.0")]
            if len(runs) != 1:
                raise InputError(f"{spec / 'pga_loop'}: no single run of gain code {code} at {corner}")
            values.append(printed(runs[0] / "run.log", ["bandwidth_khz_100p"])["bandwidth_khz_100p"])
        bandwidth[corner] = values
    return {"errors": errors, "bandwidth": bandwidth}


def load_all(spec, corners):
    """Every plot's input, checked before anything is drawn; every problem is reported at once."""
    loaders = {
        "loop": lambda: load_loop(spec),
        "step": lambda: load_step(spec),
        "calibration": lambda: load_calibration(spec),
        "noise": lambda: load_noise(spec),
        "model": lambda: load_offset_draws(spec, corners),
        "pga": lambda: load_pga(spec, corners),
    }
    data, errors = {}, []
    for name, loader in loaders.items():
        try:
            data[name] = loader()
        except InputError as error:
            errors.append(str(error))
    for layout in (IMAGES / "layout_core.png", IMAGES / "layout_pga.png"):
        if not layout.is_file():
            errors.append(f"{layout}: missing (drawn by layout/plot.py)")
    if errors:
        raise InputError("\n".join(errors))
    return data


def outside_share(values):
    return float(np.mean(np.abs(values) > OFFSET_LIMIT_MV))


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def matplotlib_ticker():
    import matplotlib.ticker
    return matplotlib.ticker


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=80)
    pyplot().close(figure)
    return name


def draw_loop(data, note, folder):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    colours = {load: f"C{index}" for index, load in enumerate(LOADS)}
    for (load, name), (frequency, gain) in data.items():
        style = dict(color=colours[load], linestyle="-" if name == "outer" else ":",
                     label=f"{name}, {load}F")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), **style)
        phase.semilogx(frequency, continuous_phase(gain), **style)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 120)
    magnitude.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle(f"Loop gains by Tian probe, {note}", fontsize=10)
    return save(figure, folder, "loop_tt.png")


def draw_step(data, note, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    for load, (time, out, figures) in data.items():
        shown = (time > STEP_AT_US - 0.5) & (time < STEP_AT_US + 2.5)
        line, = axes.plot(time[shown] - STEP_AT_US, 1e3 * out[shown], label=(
            f"{load}F: overshoot {figures['overshoot_pct']:.2g} %, settled to 0.1 % "
            f"in {figures['settle_us']:.2g} us"))
        after = shown & (time > STEP_AT_US)
        peak = np.argmax(np.where(after, out, -np.inf))
        axes.plot(time[peak] - STEP_AT_US, 1e3 * out[peak], "^", color=line.get_color())
        axes.axvline(figures["settle_us"], color=line.get_color(), linestyle="--", linewidth=0.8)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("OUT (mV)")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"20 mV step in unity gain, {note}\n"
                   "triangle: peak, dashed: last exit from 0.1 % of the step", fontsize=9)
    return save(figure, folder, "step_tt.png")


def draw_calibration(data, note, folder):
    plt = pyplot()
    time = data["time"] * 1e6
    code = sum((data[f"trim{bit}"] > 0.8) * 2 ** bit for bit in range(6))
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(time, data["out"], label="OUT")
    axes[0].plot(time, data["inp"], label="INP", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("trim code")
    axes[2].plot(time, data["en_pad"], label="EN")
    axes[2].plot(time, data["done"], label="DONE")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left")
    figure.suptitle(f"Power-up and calibration, {note}", fontsize=10)
    return save(figure, folder, "calibration_tt.png")


def draw_noise(data, note, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    density = 1e9 * data["inoise_spectrum"]
    axes.loglog(data["frequency"], density)
    at_1k = np.interp(3.0, np.log10(data["frequency"]), density)
    axes.plot(1e3, at_1k, "o")
    axes.annotate(f"{at_1k:.3g} nV/rtHz at 1 kHz", (1e3, at_1k), textcoords="offset points",
                  xytext=(8, 8), fontsize=8)
    axes.set_yticks([tick for tick in (10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
                     if density.min() / 2 < tick < density.max() * 2])
    axes.yaxis.set_major_formatter(matplotlib_ticker().ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib_ticker().NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(f"Input-referred noise, follower, {note}", fontsize=10)
    return save(figure, folder, "noise_tt.png")


def draw_model(draws, note, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    edges = np.linspace(-1.2, 1.2, 97)
    for corner, values in draws.items():
        clipped = np.clip(values, edges[0], edges[-1])
        axes.hist(clipped, bins=edges, histtype="step", label=(
            f"{corner}: {len(values)} draws, {100 * outside_share(values):.2g} % outside"))
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("calibrated offset (mV), outer bins hold everything beyond")
    axes.set_ylabel("draws")
    axes.legend(fontsize=7)
    axes.set_title(f"Calibrated offset drawn by the Python model (not simulated), {note}", fontsize=9)
    return save(figure, folder, "offset_model.png")


def draw_pga(data, note, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, values in data["bandwidth"].items():
        axes.loglog(GAINS, values, "o-", label=corner)
    axes.set_xticks(GAINS)
    axes.xaxis.set_major_formatter(matplotlib_ticker().ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib_ticker().NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("gain G")
    axes.set_ylabel("-3 dB bandwidth (kHz)")
    axes.legend(fontsize=8)
    axes.set_title(f"PGA bandwidth at 100 pF || 25 kOhm, {note}", fontsize=9)
    return save(figure, folder, "pga_bandwidth.png")


def draw_all(data, folder, notes):
    return {
        "loop": draw_loop(data["loop"], notes["loop"], folder),
        "step": draw_step(data["step"], notes["step"], folder),
        "calibration": draw_calibration(data["calibration"], notes["calibration"], folder),
        "noise": draw_noise(data["noise"], notes["noise"], folder),
        "model": draw_model(data["model"], notes["model"], folder),
        "pga": draw_pga(data["pga"], notes["pga"], folder),
    }


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_DIR NOTE (SPEC_DIR is build/signoff/gastrimamp/spec of a sign-off, "
                 "NOTE the source and run for the titles)")
    spec, note = Path(sys.argv[1]), sys.argv[2]
    with open(Path(__file__).resolve().parent.parent / "signoff" / "gastrimamp.limits.toml", "rb") as limits:
        corners = [corner["name"] for corner in tomllib.load(limits)["corner"]]
    try:
        inputs = load_all(spec, corners)
    except InputError as error:
        sys.exit(f"plots.py: {error}")
    draw_all(inputs, IMAGES, dict.fromkeys(("loop", "step", "calibration", "noise", "model", "pga"), note))
