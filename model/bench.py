import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.deck import ROOT, DeckError, compose, environment, kit_cells, simulate
from model.fit import fit, read_figures
from model.mismatch import draw_offsets, pretrim_terms, sigmas, summary
from model.offset import ModelError, boundary_steps, offset_mv, search, step_mv

BLOCK_DECKS = ("dac", "threshold", "parts")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)


def includes(run, header, netlist):
    return [header, netlist, run / "kit_cells.spice"]


def run_block_benches(run, header, netlist):
    for name in BLOCK_DECKS:
        simulate(compose(ROOT / "benches/model" / f"{name}.sp", run, includes(run, header, netlist)), run)


def simulate_all(run):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    (run / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    whole = compose(ROOT / "benches/whole.sp", run, includes(run, header, netlist))
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(run_block_benches, run, header, netlist)
        transistors = pool.submit(simulate, whole, run)
        blocks.result()
        transistors.result()


def evaluate(run):
    """Fit, prediction and records of one run folder; the figures to print."""
    parameters = fit(run)
    code, trials = search(parameters)
    predicted_mv = offset_mv(parameters, code)
    simulated = read_figures(run / "whole.log", ("pretrim_mv", "offset_mv", "trim_code"))
    offsets = draw_offsets(parameters)
    spread = summary(offsets)
    sigma_pretrim, sigma_unit, sigma_common = sigmas(parameters)
    boundary = boundary_steps(parameters)

    with open(run / "offset_draws.txt", "w") as out:
        out.write("offset_mv\n")
        out.writelines(f"{value:.5f}\n" for value in offsets)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER") or run.name.split("_sample_")[0],
        "run": str(run),
        "parameters": {key: value for key, value in vars(parameters).items() if key != "extra"},
        "bench": parameters.extra,
        "predicted_code": code,
        "predicted_mv": predicted_mv,
        "boundary_steps": boundary,
        "trials": trials,
        "simulated": simulated,
        "sigma_pretrim_mv": sigma_pretrim,
        "pretrim_terms_mv": pretrim_terms(parameters),
        "sigma_unit": sigma_unit,
        "sigma_common": sigma_common,
        "draws": spread,
    }
    (run / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    return {
        "error_mv": predicted_mv - simulated["offset_mv"],
        "predicted_mv": predicted_mv,
        "simulated_mv": simulated["offset_mv"],
        "predicted_code": code,
        "simulated_code": simulated["trim_code"],
        "boundary_steps": boundary,
        "pretrim_mv": parameters.pretrim_mv,
        "pretrim_whole_mv": simulated["pretrim_mv"],
        "step_mv": step_mv(parameters),
        "threshold_mv": parameters.threshold_mv,
        "comparator_noise_uv": 1e3 * parameters.comparator_noise_mv,
        "gain_db": parameters.gain_db,
        "noise_nv": parameters.noise_nv,
        "sigma_pretrim_mv": sigma_pretrim,
        "sigma_unit_pct": 100.0 * sigma_unit,
        "sigma_step_pct": 100.0 * math.hypot(sigma_common, sigma_unit / math.sqrt(63.0)),
        "outside_pct": spread["outside_pct"],
        "draw_sigma_mv": spread["sigma_mv"],
    }


def main(argv):
    # --refit DIR fits a finished run folder again without simulating
    try:
        if argv[:1] == ["--refit"] and len(argv) == 2:
            run = Path(argv[1])
        elif not argv:
            run = environment("SIGNOFF_DIR")
            simulate_all(run)
        else:
            print("usage: bench.py [--refit RUN_FOLDER]", file=sys.stderr)
            return 2
        figures = evaluate(run)
    except (ModelError, DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
