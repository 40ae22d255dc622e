#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.loopgain import COLUMNS, continuous_phase, loop_gain  # noqa: E402
from meas import read_wrdata  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "img"


def calibration(spec):
    data = np.loadtxt(spec / "whole" / "tt_3v3_27" / "whole_wave.txt", skiprows=1)
    time = data[:, 0] * 1e6
    out, inp, enable, done = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    code = sum((data[:, 5 + bit] > 0.8) * 2 ** bit for bit in range(6))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(time, out, label="OUT")
    axes[0].plot(time, inp, label="INP", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("trim code")
    axes[2].plot(time, enable, label="EN")
    axes[2].plot(time, done, label="DONE")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left")
    figure.suptitle("Power-up and calibration, tt_3v3_27, extracted core")
    figure.tight_layout()
    figure.savefig(IMAGES / "calibration_tt.png", dpi=90)


def loop(spec):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for load in ("30p", "100p", "180p"):
        folder = spec / "loop" / f"tt_3v3_27_cload_{load}"
        for name, style in (("outer", "-"), ("inner", ":")):
            data = read_wrdata(folder / f"tian_{name}.txt", COLUMNS)
            gain = loop_gain(data, name)
            label = f"{name}, {load}F"
            magnitude.semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(data["frequency"], continuous_phase(gain), style, label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 120)
    magnitude.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle("Loop gains by Tian probe, tt_3v3_27, extracted core")
    figure.tight_layout()
    figure.savefig(IMAGES / "loop_tt.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py SPEC_DIR (build/signoff/gastrimamp/spec of a signoff run)")
    spec = Path(sys.argv[1])
    IMAGES.mkdir(exist_ok=True)
    calibration(spec)
    loop(spec)
