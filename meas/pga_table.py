#!/usr/bin/env python3
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, read_printed

GAINS = (1, 2, 4, 8, 16, 32, 64)
LOOP_FIGURES = ("pm_deg_100p", "pm_deg_30p_180p", "pm_inner_deg_30p_180p")


def only_folder(folders, what):
    if len(folders) != 1:
        raise MeasurementError(f"{what}: expected one run folder, found {len(folders)}")
    return folders[0]


def read_table(spec):
    """Gain error, margins and bandwidth of each gain from the run folders of make pga."""
    spec = Path(spec)
    gain_run = only_folder(sorted((spec / "pga_gain").glob("*")), f"{spec}/pga_gain")
    errors = read_printed(gain_run / "run.log", [f"err_pct_g{gain}" for gain in GAINS])
    rows = []
    for code, gain in enumerate(GAINS, start=1):
        loop_run = only_folder([folder for folder in (spec / "pga_loop").glob("*")
                                if re.search(rf"gain_code_{code}(\.0)?$", folder.name)],
                               f"{spec}/pga_loop, gain code {code}")
        margins = read_printed(loop_run / "post.log", LOOP_FIGURES)
        bandwidth = read_printed(loop_run / "run.log", ["bandwidth_khz_100p"])
        rows.append((gain, errors[f"err_pct_g{gain}"], *(margins[name] for name in LOOP_FIGURES),
                     bandwidth["bandwidth_khz_100p"]))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: pga_table.py SPEC (the spec folder of signoff sim pga_gain pga_loop)", file=sys.stderr)
        return 2
    try:
        rows = read_table(argv[1])
    except MeasurementError as error:
        print(f"pga_table: {error}", file=sys.stderr)
        return 1
    print("| G | Gain error (%) | PM 100 pF (deg) | PM 30 pF and 180 pF (deg) | Inner PM (deg) | -3 dB at 100 pF (kHz) |")
    print("|---|---|---|---|---|---|")
    for gain, error, pm_100p, pm_load, pm_inner, bandwidth in rows:
        print(f"| {gain} | {error:+.3f} | {pm_100p:.1f} | {pm_load:.1f} | {pm_inner:.1f} | {bandwidth:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
