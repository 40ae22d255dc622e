import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_printed(path, names):
    """Figures that a deck printed as 'name = value', each exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: bench output not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays for the named columns. A column can also be found
    under ngspice's node voltage name, v(NAME). Blank lines and lines starting with '#'
    are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names (written without wr_singlescale?)")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") and name[2:-1] not in names
             else name for name in names]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: header lacks column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} is not numeric") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data contains nan or inf")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: {names[0]} is not increasing")

    # ngspice can repeat the last time point, so only the last of equal points is kept
    keep = np.append(np.diff(scale) > 0, True)
    table = table[keep]
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two distinct {names[0]} points")
    return {name: table[:, names.index(name)] for name in columns}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
