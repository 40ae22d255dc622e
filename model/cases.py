import json
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import read_figures
from model.offset import CODES, ModelError, TrimParameters, search, step_mv

FITTED = Path("tests/cases/model")
RECORDED = FITTED / "tt_nominal"
RECORDED_LOGS = ("dac", "threshold", "parts", "whole")
RECORDED_DATA = ("tian_dc_v.txt", "tian_dc_i.txt", "input_noise.txt")
OUTPUT = Path("tests/cases/logic_model.txt")
MID_CODES = range(28, 38)
END_CODES = (1, 2, 62, 63)


def ideal():
    return TrimParameters(pretrim_mv=0.0, weights_mv=tuple(0.5 * (1 << k) for k in range(6)), half_mv=-0.25,
                         reset_shift_mv=0.0, threshold_mv=0.0)


def fitted(path):
    record = json.loads(path.read_text())["parameters"]
    return TrimParameters(**{key: record[key] for key in
                             ("pretrim_mv", "weights_mv", "half_mv", "reset_shift_mv", "threshold_mv", "polarity")})


def with_pretrim(p, pretrim):
    return TrimParameters(pretrim_mv=pretrim, weights_mv=tuple(p.weights_mv), half_mv=p.half_mv,
                          reset_shift_mv=p.reset_shift_mv, threshold_mv=p.threshold_mv, polarity=p.polarity)


def boundary(p, code, span):
    """Pre-trim offset at which the search stops reaching code or above."""
    low, high = -span, span
    reaches = lambda pretrim: search(with_pretrim(p, pretrim))[0] >= code
    if reaches(low) == reaches(high):
        raise ModelError(f"code {code} is reached on both sides of ±{span} mV")
    rising = reaches(high)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if reaches(middle) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def cases(p):
    step = abs(step_mv(p))
    span = 64 * step + abs(p.pretrim_mv) + 10.0
    offsets = []
    for code in (*MID_CODES, *END_CODES):
        edge = boundary(p, code, span)
        offsets += [edge - 0.01 * step, edge + 0.01 * step]
    offsets += [-span + 5.0, span - 5.0]
    return [(pretrim, search(with_pretrim(p, pretrim))[0]) for pretrim in offsets]


def copy_fitted(paths):
    """Takes each corner's nominal fit into tests/cases/model.

    A path is a model bench's parameters.json (its run folder) or make model's record.
    """
    if not paths:
        raise ModelError("no fitted parameters given")
    for path in map(Path, paths):
        record = json.loads(path.read_text())
        if "nominal" in record:
            record = record["nominal"][0]
        corner = record["corner"]
        record["generated"] = f"copied by model/cases.py from parameters.json of the model bench's nominal run at {corner}"
        (FITTED / f"fitted_{corner}.json").write_text(json.dumps(record, indent=1) + "\n")


def record(run, label):
    """Copies a nominal model bench run into the pytest case: figure lines and data only.

    expected.json holds what the transistors gave in that run: the pre-trim offset, the mean
    step from the single-bit offsets, and the code that the whole circuit reached.
    """
    run = Path(run)
    header = f"# Copied by model/cases.py --record from the model bench's run folder of {label}. Do not edit."
    RECORDED.mkdir(parents=True, exist_ok=True)
    for name in RECORDED_LOGS:
        path = run / f"{name}.log"
        if not path.is_file():
            raise ModelError(f"{path}: bench output not found")
        lines = [line for line in path.read_text(errors="replace").splitlines() if re.match(r"^[a-z_0-9]+ = \S+$", line)]
        (RECORDED / path.name).write_text("\n".join([header, *lines]) + "\n")
    for name in RECORDED_DATA:
        path = run / name
        if not path.is_file():
            raise ModelError(f"{path}: bench output not found")
        (RECORDED / name).write_text(header + "\n" + path.read_text())

    dac = read_figures(RECORDED / "dac.log", ("offset_0_mv", "offset_1_mv", "offset_2_mv", "offset_4_mv",
                                              "offset_8_mv", "offset_16_mv", "offset_32_mv"))
    whole = read_figures(RECORDED / "whole.log", ("trim_code",))
    total = sum(dac[f"offset_{1 << k}_mv"] - dac["offset_0_mv"] for k in range(6))
    expected = {
        "generated": f"{header[2:]} Figures of the transistors, not of the model.",
        "pretrim_mv": dac["offset_32_mv"],
        "step_mv": total / (CODES - 1),
        "predicted_code": int(whole["trim_code"]),
    }
    (RECORDED / "expected.json").write_text(json.dumps(expected, indent=1) + "\n")


def main(argv):
    if argv[:1] == ["--record"] and len(argv) == 3:
        try:
            record(argv[1], argv[2])
        except ModelError as error:
            print(f"cases: {error}", file=sys.stderr)
            return 1
        print(f"cases: wrote {RECORDED}")
        return 0
    if argv[:1] == ["--fitted"]:
        try:
            copy_fitted(argv[1:])
        except ModelError as error:
            print(f"cases: {error}", file=sys.stderr)
            return 1
    elif argv:
        print("usage: cases.py [--fitted PARAMETERS_JSON ...] | --record RUN_FOLDER LABEL", file=sys.stderr)
        return 2
    sets = [("ideal", ideal())]
    sets += [(path.stem.removeprefix("fitted_"), fitted(path)) for path in sorted(FITTED.glob("fitted_*.json"))]
    if len(sets) < 4:
        print(f"cases: {FITTED} holds {len(sets) - 1} fitted corners, 3 expected", file=sys.stderr)
        return 1
    lines = ["# Generated by model/cases.py from the ideal DAC and tests/cases/model/fitted_*.json. Do not edit.",
             "# set pretrim_mv w0 w1 w2 w3 w4 w5 half_mv shift_mv threshold_mv polarity expected_code"]
    for name, p in sets:
        for pretrim, code in cases(p):
            values = [pretrim, *p.weights_mv, p.half_mv, p.reset_shift_mv, p.threshold_mv]
            lines.append(" ".join([name] + [f"{value:.6f}" for value in values] + [str(p.polarity), str(code)]))
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"cases: wrote {len(lines) - 2} cases to {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
