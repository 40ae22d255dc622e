import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# Lines that `rusage netloadtime netpreptime netparsetime time` prints. This ngspice reads
# processor time with clock(), so each figure is user plus system time of the process.
PARTS = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time", "Total analysis time (seconds)")


class CostError(Exception):
    pass


def log_seconds(log):
    """Processor seconds of one ngspice run, from its log."""
    if not log.is_file():
        raise CostError(f"{log}: no log")
    text = log.read_text(errors="replace")
    total = 0.0
    for name in PARTS:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise CostError(f"{log}: no line '{name} ='; the deck must end with 'rusage netloadtime netpreptime netparsetime time'")
        try:
            value = float(found[-1])
        except ValueError:
            raise CostError(f"{log}: {name} reads {found[-1]!r}") from None
        if not 0 <= value < 1e6:
            raise CostError(f"{log}: {name} reads {value}")
        total += value
    return total


def point_runs(point):
    """[(deck, seconds)] of the ngspice runs in one point's folder. A deck without a finished log fails."""
    decks = sorted(point.rglob("*.sp"))
    command = point / "run.log.cmd"
    if not decks and command.is_file() and "ngspice" in command.read_text():
        raise CostError(f"{point}: ngspice ran, but its deck is missing")
    return [(deck.relative_to(point), log_seconds(deck.with_suffix(".log"))) for deck in decks]


def collect(folder):
    """{(group, bench, point): [(deck, seconds)]} for every spec folder under a sign-off run folder.

    group is the path of the spec folder's parent below the run folder ('' for the spec check,
    faults/NAME/run for a planted fault).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no run folder")
    specs = sorted(path for path in folder.rglob("spec") if path.is_dir())
    if not specs:
        raise CostError(f"{folder}: no spec folder, so no bench ran here")
    runs = {}
    for spec in specs:
        place = spec.parent.relative_to(folder)
        group = "" if place == Path(".") else str(place)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                runs[(group, bench.name, point.name)] = point_runs(point)
    if not runs:
        raise CostError(f"{folder}: the spec folders hold no runs")
    return runs


def config_rows(config):
    """{row: bench} from a configuration and the files that it includes."""
    rows = {}
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows |= config_rows(Path(included))
    for row in data.get("spec", []):
        rows[row["name"]] = row["figure"].split(".")[0]
    return rows


def row_points(spec, benches):
    """{row: (bench, set of point folder names)} from the spec folder's values.csv."""
    table = spec / "values.csv"
    if not table.is_file():
        raise CostError(f"{table}: missing")
    rows = {}
    with open(table, newline="") as stream:
        for record in csv.DictReader(stream):
            if not record.get("row") or record.get("where") is None:
                raise CostError(f"{table}: a line without row or where")
            if record["row"] not in benches:
                raise CostError(f"{table}: row {record['row']} is not in the configuration")
            point = re.sub(r"[^\w.+-]", "_", record["where"])
            rows.setdefault(record["row"], (benches[record["row"]], set()))[1].add(point)
    return rows


def table(lines, header):
    widths = [max(len(str(line[i])) for line in [header, *lines]) for i in range(len(header))]
    text = ["  ".join(str(cell).rjust(width) if i else str(cell).ljust(width) for i, (cell, width) in enumerate(zip(row, widths)))
            for row in [header, *lines]]
    return "\n".join([text[0], "  ".join("-" * width for width in widths), *text[1:]])


def report(folder, config=None, each=False):
    folder = Path(folder)
    runs = collect(folder)
    seconds = {key: sum(value for _, value in decks) for key, decks in runs.items()}
    out = []

    if each:
        lines = [(group or "spec", bench, point, len(runs[(group, bench, point)]), f"{seconds[(group, bench, point)]:.1f}")
                 for group, bench, point in sorted(runs)]
        out += ["CPU seconds of each run", table(lines, ("group", "bench", "point", "decks", "cpu_s")), ""]

    groups = sorted({group for group, _, _ in runs})
    for group in groups:
        total = sum(value for (g, _, _), value in seconds.items() if g == group)
        benches = sorted({bench for g, bench, _ in runs if g == group})
        lines = []
        for bench in sorted(benches, key=lambda b: -sum(v for (g, n, _), v in seconds.items() if g == group and n == b)):
            mine = [value for (g, n, _), value in seconds.items() if g == group and n == bench]
            decks = sum(len(runs[key]) for key in runs if key[0] == group and key[1] == bench)
            if decks:
                lines.append((bench, len(mine), decks, f"{sum(mine):.1f}", f"{sum(mine) / 60:.2f}",
                              f"{100 * sum(mine) / total:.1f}" if total else "0.0", f"{sum(mine) / len(mine):.1f}"))
            else:
                lines.append((bench, len(mine), 0, "-", "-", "-", "-"))
        out += [f"CPU by bench, {group or 'spec check'}: {total:.0f} s, {total / 60:.1f} min (ngspice runs only)",
                table(lines, ("bench", "runs", "decks", "cpu_s", "cpu_min", "share_%", "s_per_run")), ""]

    if config:
        benches = config_rows(config)
        spec = folder / "spec"
        rows = row_points(spec, benches)
        lines = []
        for row, (bench, points) in sorted(rows.items(), key=lambda item: item[0]):
            missing = [point for point in points if ("", bench, point) not in runs]
            if missing:
                raise CostError(f"row {row}: no run folder spec/{bench}/{missing[0]}")
            cpu = sum(seconds[("", bench, point)] for point in points)
            lines.append((row, bench, len(points), f"{cpu:.1f}", f"{cpu / 60:.2f}"))
        out += ["CPU by row (a run that serves several rows counts in each)",
                table(lines, ("row", "bench", "runs", "cpu_s", "cpu_min")), ""]
    return "\n".join(out)


def main(argv):
    parser = argparse.ArgumentParser(description="CPU time of the ngspice runs in a sign-off run folder")
    parser.add_argument("folder", help="run folder of signoff run or signoff sim, for example build/signoff/gastrimamp")
    parser.add_argument("--config", help="configuration that names each row's bench; adds the table by row")
    parser.add_argument("--runs", action="store_true", help="list every run as well")
    args = parser.parse_args(argv)
    try:
        print(report(args.folder, args.config, args.runs))
    except (CostError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
