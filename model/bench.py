import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import fit, read_figures
from model.mismatch import draw_offsets, sigmas, summary
from model.offset import ModelError, boundary_steps, offset_mv, search, step_mv

ROOT = Path.cwd()
BLOCK_DECKS = ("dac", "threshold", "parts")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return Path(value)


def kit_cells(names):
    """The kit's standard cells that the decks place, copied from its SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ModelError(f"{library}: the kit's cell library is missing")
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ModelError(f"{library}: no subcircuit {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def expand(path):
    """A deck's lines with the project's own includes written out in place.

    d_cosim and ngspice's .include take $ROOT literally, so the project's path is put in.
    """
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT) + "/"):
            lines.extend(expand(Path(words[1])))
        else:
            lines.append(line)
    return lines


def compose(deck, run, header, netlist):
    """The deck with the corner's header and the cells in front of its body."""
    lines = expand(deck)
    title, body = lines[0], lines[1:]
    text = [title, f".include {header}", f".include {netlist}", f".include {run / 'kit_cells.spice'}", *body]
    path = run / f"{deck.stem}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck, run):
    log = run / f"{deck.stem}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise ModelError(f"{log}: ngspice failed (exit {status})")
    return log


def run_block_benches(run, header, netlist):
    for name in BLOCK_DECKS:
        simulate(compose(ROOT / "benches/model" / f"{name}.sp", run, header, netlist), run)


def simulate_all(run):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    (run / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    whole = compose(ROOT / "benches/whole.sp", run, header, netlist)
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
    sigma_pretrim, sigma_unit = sigmas(parameters)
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
        "sigma_unit": sigma_unit,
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
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
