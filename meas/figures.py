import argparse
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def printed(log, name):
    """The last value that a run's log prints as 'name = number'."""
    if not log.is_file():
        raise FigureError(f"{log}: no log")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FigureError(f"{log}: {name} is not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise FigureError(f"{log}: {name} reads {found[-1]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{log}: {name} reads {found[-1]}")
    return value


def collect(specs, wanted):
    """[(bench, point, figure, value)] for each run of each bench that wanted names (as BENCH.FIGURE)."""
    figures = {}
    for item in wanted:
        bench, dot, name = item.partition(".")
        if not dot or not bench or not name:
            raise FigureError(f"{item}: give figures as BENCH.FIGURE")
        figures.setdefault(bench, []).append(name)
    lines = []
    for bench, names in figures.items():
        points = sorted(point for spec in specs for point in (Path(spec) / bench).glob("*") if point.is_dir())
        if not points:
            raise FigureError(f"bench {bench} has no run under {', '.join(map(str, specs))}")
        for point in points:
            lines += [(bench, point.name, name, printed(point / "run.log", name)) for name in names]
    return lines


def markdown(lines):
    rows = ["| Bench | Run | Figure | Value |", "|---|---|---|---|"]
    rows += [f"| {bench} | {point} | {name} | {value:.5g} |" for bench, point, name, value in lines]
    return "\n".join(rows) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="figures printed by the runs of signoff sim, as one table")
    parser.add_argument("--spec", action="append", required=True, help="spec folder of a run folder; may be repeated")
    parser.add_argument("figures", nargs="+", metavar="BENCH.FIGURE")
    args = parser.parse_args(argv)
    try:
        print(markdown(collect(args.spec, args.figures)), end="")
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
