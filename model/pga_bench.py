import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, read_wrdata
from meas.deck import ROOT, DeckError, compose, environment, simulate
from meas.loopgain import loop_gain
from model.fit import read_figures
from model.gain import (GAINS, GainParameters, draw_gain_errors, error_terms_pct, gain_error_pct, kit_coefficients,
                        three_sigma_pct, unit_sigma, with_spread_pct)
from model.offset import ModelError, worst

PGA_REF_V = 0.35                # bottom of PGA_REF's range, the transistor bench's ref_end = 0
LEVELS = ("mid", "worst")
SWITCH_STEP_V = 0.01            # SW_TOP's incremental resistance over OUT plus and minus this
MAX_SHIFT_V = 1e-3              # OUT of the loop run against the transistor bench's, same INP

TIAN_V = ("frequency", "vx_re_v", "vx_im_v", "vy_re_v", "vy_im_v", "ip_re_v", "ip_im_v")
TIAN_I = ("frequency", "vx_re_i", "vx_im_i", "vy_re_i", "vy_im_i", "ip_re_i", "ip_im_i")
LADDER_FIGURES = ("vdda_v", "pga_ref_v", "ladder_kohm", "unit_head_ohm", "unit_body_ohm", "unit_ohm",
                  *(f"tap_err_pct_g{gain}" for gain in GAINS))
TRANSISTOR_FIGURES = ("sw_top_level_v", "err_pct",
                      *(f"{name}_{level}_g{gain}{unit}" for name, unit in (("err_pct", ""), ("out", "_v"), ("inp", "_v"))
                        for level in LEVELS for gain in GAINS))


def data(path, columns):
    try:
        return read_wrdata(path, columns)
    except MeasurementError as error:
        raise ModelError(str(error)) from None


# SIMULATION
# The amplifier runs at the input levels that the transistor bench found for each gain and
# level of OUT (benches/pga_gain.sp).
def simulate_all(run):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    includes = [header, netlist]
    transistors = compose(ROOT / "benches/pga_gain.sp", run, includes, {"ref_end": 0})
    ladder = compose(ROOT / "benches/model/pga_ladder.sp", run, includes, {"pga_ref": PGA_REF_V})
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, deck, run) for deck in (transistors, ladder)]
        for job in jobs:
            job.result()

    levels = read_figures(run / "pga_gain.log", TRANSISTOR_FIGURES)
    inputs = {f"in_{level}_g{gain}": f"{levels[f'inp_{level}_g{gain}_v']:.9f}" for level in LEVELS for gain in GAINS}
    simulate(compose(ROOT / "benches/model/pga_amp.sp", run, includes, {"pga_ref": PGA_REF_V, **inputs}), run)


# FIT
def amplifier_figures():
    names = ["out_mid_g64_v", "out_worst_g64_v"]
    for level in LEVELS:
        names += [f"error_per_input_{level}_g{gain}" for gain in GAINS]
        names += [f"out_excess_{level}_g{gain}" for gain in GAINS]
    return tuple(names)


def fit(run):
    """Gain parameters at every gain and level of OUT, and the ladder's own figures."""
    ladder = read_figures(run / "pga_ladder.log", LADDER_FIGURES)
    transistors = read_figures(run / "pga_gain.log", TRANSISTOR_FIGURES)
    amplifier = read_figures(run / "pga_amp.log", amplifier_figures())
    switch = data(run / "sw_top.txt", ("v-sweep", "switch_mv", "ladder_ua"))
    ladder_ohm = 1e3 * ladder["ladder_kohm"]
    tap_ratio = {gain: (1.0 + 1e-2 * ladder[f"tap_err_pct_g{gain}"]) / gain for gain in GAINS}
    out_v = {(gain, level): transistors[f"out_{level}_g{gain}_v"] for level in LEVELS for gain in GAINS}

    # SW_TOP's incremental resistance at a level of OUT, along the ladder's load line
    tops, switch_v, current = switch["v-sweep"], 1e-3 * switch["switch_mv"], 1e-6 * switch["ladder_ua"]

    def switch_ohm(out):
        low, high = out - SWITCH_STEP_V, out + SWITCH_STEP_V
        if low < tops[0] or high > tops[-1]:
            raise ModelError(f"OUT at {low:.4g} V to {high:.4g} V lies outside the SW_TOP sweep")
        return ((np.interp(high, tops, switch_v) - np.interp(low, tops, switch_v))
                / (np.interp(high, tops, current) - np.interp(low, tops, current)))

    # The loop run takes the transistor bench's INP at G = 64, so its OUT must agree.
    for level in LEVELS:
        shift = amplifier[f"out_{level}_g64_v"] - out_v[64, level]
        if abs(shift) > MAX_SHIFT_V:
            raise ModelError(f"OUT of the loop run at G = 64 lies {shift:+.3g} V off the {level} level "
                             f"of the transistor bench, {MAX_SHIFT_V} V allowed")

    # open-loop gain from the loop gain at G = 64, through that gain's own feedback
    open_loop = {}
    for level in LEVELS:
        voltage = data(run / f"tian_{level}_v.txt", TIAN_V)
        voltage.update(data(run / f"tian_{level}_i.txt", TIAN_I))
        try:
            loop = abs(loop_gain(voltage, f"loop gain at the {level} level")[0])
        except MeasurementError as error:
            raise ModelError(str(error)) from None
        open_loop[level] = loop * (ladder_ohm + switch_ohm(out_v[64, level])) / (ladder_ohm * tap_ratio[64])

    parameters = {}
    for level in LEVELS:
        for gain in GAINS:
            # At G = 1 OUT follows INP, so the input error's slope holds OUT / A0 as well.
            follows = 1.0 + amplifier[f"out_excess_{level}_g{gain}"]
            common_mode = amplifier[f"error_per_input_{level}_g{gain}"] - follows / open_loop[level]
            parameters[gain, level] = GainParameters(
                gain=gain,
                tap_ratio=tap_ratio[gain],
                ladder_ohm=ladder_ohm,
                switch_ohm=switch_ohm(out_v[gain, level]),
                open_loop_gain=open_loop[level],
                common_mode_error=common_mode,
            )
    return parameters, ladder, transistors, out_v


def evaluate(run):
    parameters, ladder, transistors, out_v = fit(run)
    sigma = unit_sigma(ladder["unit_head_ohm"], ladder["unit_body_ohm"],
                       kit_coefficients(os.environ.get("PDK_ROOT", "/opt/pdk")))
    spread = three_sigma_pct(draw_gain_errors(sigma))

    # model against transistors at each gain and level, then the worse level at each gain
    model = {key: gain_error_pct(value) for key, value in parameters.items()}
    difference = {(gain, level): model[gain, level] - transistors[f"err_pct_{level}_g{gain}"]
                  for gain in GAINS for level in LEVELS}
    picked = {gain: "mid" if abs(model[gain, "mid"]) > abs(model[gain, "worst"]) else "worst" for gain in GAINS}
    nominal = {gain: model[gain, picked[gain]] for gain in GAINS}

    with_spread = {gain: with_spread_pct(nominal[gain], spread[gain]) for gain in GAINS}

    saved = {
        "corner": os.environ.get("SIGNOFF_CORNER") or run.name,
        "run": str(run),
        "unit_sigma_pct": 100.0 * sigma,
        "gains": {
            str(gain): {
                "level": picked[gain],
                "out_v": {level: out_v[gain, level] for level in LEVELS},
                "model_pct": {level: model[gain, level] for level in LEVELS},
                "transistors_pct": {level: transistors[f"err_pct_{level}_g{gain}"] for level in LEVELS},
                "three_sigma_pct": spread[gain],
                "gain_3sigma_pct": with_spread[gain],
                "parameters": {level: vars(parameters[gain, level]) for level in LEVELS},
                "terms_pct": {level: error_terms_pct(parameters[gain, level]) for level in LEVELS},
            } for gain in GAINS
        },
    }
    (run / "gain_parameters.json").write_text(json.dumps(saved, indent=1) + "\n")

    figures = {"agreement_pp": worst(difference.values())}
    figures.update({f"agreement_g{gain}_pp": worst([difference[gain, level] for level in LEVELS]) for gain in GAINS})
    figures.update({f"model_g{gain}_pct": nominal[gain] for gain in GAINS})
    figures["sigma3_pct"] = max(spread.values())
    figures.update({f"sigma3_g{gain}_pct": spread[gain] for gain in GAINS})
    figures["gain_3sigma_pct"] = worst(with_spread.values())
    figures.update({f"gain_3sigma_g{gain}_pct": with_spread[gain] for gain in GAINS})
    terms = error_terms_pct(parameters[64, picked[64]])
    figures.update({f"{name}_g64_pct": value for name, value in terms.items()})
    figures["unit_sigma_pct"] = 100.0 * sigma
    figures["unit_ohm"] = ladder["unit_ohm"]
    for level in LEVELS:
        figures[f"switch_{level}_ohm"] = parameters[64, level].switch_ohm
        figures[f"open_loop_{level}_db"] = 20.0 * np.log10(parameters[64, level].open_loop_gain)
    return figures


# RECORDED CASE
RECORDED = Path("tests/cases/model_pga/tt_nominal")
RECORDED_LOGS = ("pga_ladder", "pga_amp", "pga_gain")
RECORDED_DATA = ("sw_top.txt", *(f"tian_{level}_{run}.txt" for level in LEVELS for run in "vi"))


def record(run, label):
    """Copies a nominal run into the pytest case: figure lines, data and the printed figures."""
    run = Path(run)
    figures = evaluate(run)
    header = f"# Copied by model/pga_bench.py --record from the pga_model bench's run folder of {label}. Do not edit."
    RECORDED.mkdir(parents=True, exist_ok=True)
    for name in RECORDED_LOGS:
        lines = [line for line in (run / f"{name}.log").read_text(errors="replace").splitlines()
                 if re.match(r"^[a-z_0-9]+ = \S+$", line)]
        (RECORDED / f"{name}.log").write_text("\n".join([header, *lines]) + "\n")
    for name in RECORDED_DATA:
        (RECORDED / name).write_text(header + "\n" + (run / name).read_text())
    expected = {"generated": f"{header[2:]} Figures of the model against the transistors.", **figures}
    (RECORDED / "expected.json").write_text(json.dumps(expected, indent=1) + "\n")


def main(argv):
    # --refit DIR evaluates a finished run folder again without simulating
    try:
        if argv[:1] == ["--record"] and len(argv) == 3:
            record(argv[1], argv[2])
            print(f"pga_model: wrote {RECORDED}")
            return 0
        if argv[:1] == ["--refit"] and len(argv) == 2:
            run = Path(argv[1])
        elif not argv:
            run = environment("SIGNOFF_DIR")
            simulate_all(run)
        else:
            print("usage: pga_bench.py [--refit RUN_FOLDER | --record RUN_FOLDER LABEL]", file=sys.stderr)
            return 2
        figures = evaluate(run)
    except (ModelError, DeckError) as error:
        print(f"pga_model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
