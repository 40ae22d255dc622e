import argparse
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.offset import ModelError, worst

CONFIG = "signoff/gastrimamp.toml"
LIMITS = Path("signoff/gastrimamp.limits.toml")


def corners():
    import tomllib
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def run_bench(corner, samples, out):
    """The model bench's records at one corner: the nominal devices, then each sample."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", str(samples),
               "-j", str(min(samples + 1, 4)), "--out", str(out)]
    print(" ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        raise ModelError(f"signoff sim of the model bench failed at {corner}")
    folders = [out / "spec/model" / corner] + [out / "spec/model" / f"{corner}_sample_{n}" for n in range(1, samples + 1)]
    records = []
    for folder in folders:
        path = folder / "parameters.json"
        if not path.is_file():
            raise ModelError(f"{path}: the model bench wrote no parameters")
        record = json.loads(path.read_text())
        record["run"] = folder.name
        records.append(record)
    return records[:1], records[1:]


def row(record):
    p = record["parameters"]
    weights = p["weights_mv"]
    step = (sum(weights)) / 63.0
    error = record["predicted_mv"] - record["simulated"]["offset_mv"] if "predicted_mv" in record else math.nan
    return (f"| {record['run']} | {p['pretrim_mv']:.3f} | {step:.4f} | {p['threshold_mv']:.4f} | "
            f"{record['predicted_code']} | {int(record['simulated']['trim_code'])} | {error:+.4f} | "
            f"{record['boundary_steps']:.3f} |")


def report(corner, nominal, samples):
    lines = [f"# Model at {corner}", "",
             "Fitted by `make model` from the model bench (signoff/gastrimamp.toml) on the extracted core. "
             "Offsets in mV, step in mV, boundary distance in trim steps.", "",
             "| Run | Pre-trim | Step | Threshold | Predicted code | Simulated code | Error | Boundary |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [row(record) for record in nominal + samples]
    errors = [record["predicted_mv"] - record["simulated"]["offset_mv"] for record in nominal + samples]
    lines += ["", f"Worst model error: {worst(errors):+.4f} mV over {len(errors)} runs (row model_agreement holds ±0.15 mV)."]

    if len(samples) >= 2:
        pretrim = [record["parameters"]["pretrim_mv"] for record in samples]
        shift = statistics.mean(pretrim) - nominal[0]["parameters"]["pretrim_mv"]
        steps = [sum(record["parameters"]["weights_mv"]) / 63.0 for record in samples]
        predicted = nominal[0]["sigma_pretrim_mv"]
        unit = math.hypot(nominal[0]["sigma_common"], nominal[0]["sigma_unit"] / math.sqrt(63))
        lines += ["", "## Mismatch against the seeds", "",
                  "| Figure | Kit coefficients and areas | Seeds |", "|---|---|---|",
                  f"| Pre-trim offset sigma, mV | {predicted:.3f} | {statistics.stdev(pretrim):.3f} ({len(pretrim)} seeds) |",
                  f"| Pre-trim offset mean less nominal, mV | 0 | {shift:+.3f} |",
                  f"| Step sigma, % | {100 * unit:.2f} (reference and 63 units) | "
                  f"{100 * statistics.stdev(steps) / statistics.mean(steps):.2f} ({len(steps)} seeds) |"]
    draws = nominal[0]["draws"]
    lines += ["", "## Calibrated offset over 10,000 mismatch draws (model)", "",
              f"Mean {draws['mean_mv']:+.3f} mV, sigma {draws['sigma_mv']:.3f} mV, "
              f"from {draws['least_mv']:+.3f} mV to {draws['greatest_mv']:+.3f} mV, "
              f"{draws['outside_pct']:.2f} % outside ±0.6 mV."]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="make model", description="fit the model at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", required=True)
    args = parser.parse_args(argv)

    known = corners()
    if args.corner not in known:
        print(f"make model: unknown corner '{args.corner}'; the corners are: {' '.join(known)}", file=sys.stderr)
        return 2
    if not args.seeds.isdigit() or int(args.seeds) < 1 or args.seeds.startswith("0"):
        print(f"make model: SEEDS must be a positive integer, got '{args.seeds}'", file=sys.stderr)
        return 2

    out = Path("build/model") / args.corner
    try:
        nominal, samples = run_bench(args.corner, int(args.seeds), out)
        text = report(args.corner, nominal, samples)
    except (ModelError, KeyError, ValueError) as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1
    (out / "parameters.json").write_text(json.dumps({"nominal": nominal, "seeds": samples}, indent=1) + "\n")
    (out / "report.md").write_text(text)
    print(text)
    print(f"make model: wrote {out / 'parameters.json'} and {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
