#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, print_figures
from meas.deck import ROOT, DeckError, compose, environment, simulate
from meas.loopgain import measure

# Metal4 over metal3, aF/um2, from the default extraction style of the kit's Magic tech file
# (defaultoverlap allm4 metal4 allm3 metal3). Inside a cap_mim_m3_1 footprint the capm plate
# lies between the two, so this overlap is already part of the device's own capacitance.
OVERLAP_AF_PER_UM2 = 84.03

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    number, suffix = match.groups()
    scale = SUFFIX.get(suffix[:1], 1.0) if suffix else 1.0
    if suffix and suffix[:1] not in SUFFIX:
        raise MeasurementError(f"'{text}' has an unknown scale")
    return float(number) * scale


def remove_overlap(text, cell):
    """The netlist with each MIM footprint's metal4-metal3 overlap taken out of cell.

    Returns the new text and the capacitance removed in farads. A cell without MIM
    devices, a MIM pair without a parasitic capacitor, or an overlap larger than that
    capacitor is an error.
    """
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")

    # OVERLAP OF EACH PLATE PAIR
    overlap = {}
    for line in lines[start:end]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3] == MIM:
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                area = spice_value(sizes["w"]) * spice_value(sizes["l"])
            except KeyError:
                raise MeasurementError(f"{words[0]} has no w or l") from None
            pair = frozenset(words[1:3])
            overlap[pair] = overlap.get(pair, 0.0) + OVERLAP_AF_PER_UM2 * 1e-18 * area
    if not overlap:
        raise MeasurementError(f"no {MIM} in {cell}")

    # TAKEN FROM THE FIRST CAPACITOR ACROSS EACH PAIR
    left = dict(overlap)
    for i in range(start, end):
        words = lines[i].split()
        if len(words) >= 4 and words[0][0] in "Cc" and frozenset(words[1:3]) in left:
            pair = frozenset(words[1:3])
            value = spice_value(words[3]) - left.pop(pair)
            if value < 0.0:
                raise MeasurementError(f"{words[0]} holds less than the overlap of the MIM devices across it")
            lines[i] = " ".join([*words[:3], f"{value:.6g}", *words[4:]])
    if left:
        names = ", ".join("-".join(sorted(pair)) for pair in left)
        raise MeasurementError(f"no extracted capacitor across the MIM devices between {names}")
    return "\n".join(lines) + "\n", sum(overlap.values())


def main():
    try:
        run = environment("SIGNOFF_DIR")
        netlist = environment("SIGNOFF_NETLIST")
        header = environment("SIGNOFF_HEADER")
        cload = os.environ.get("SIGNOFF_CLOAD")
        if not cload:
            raise DeckError("SIGNOFF_CLOAD is not set; the row gives the load")
        text, removed = remove_overlap(netlist.read_text(), "gastrimamp_core")
        corrected = run / "cells_mim.spice"
        corrected.write_text(text)
        simulate(compose(ROOT / "benches/loop.sp", run, [header, corrected], {"cload": cload}), run)
        figures = measure(run)
    except (MeasurementError, DeckError) as error:
        print(f"mim_overlap: {error}", file=sys.stderr)
        return 1
    figures["removed_ff"] = removed * 1e15
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
