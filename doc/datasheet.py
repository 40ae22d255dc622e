#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from plots import InputError  # noqa: E402

CONFIG = ROOT / "signoff" / "gastrimamp.toml"
PENDING = ROOT / "signoff" / "pending"
NETLIST = ROOT / "spice" / "gastrimamp.spice"
OUTPUT = ROOT / "doc" / "datasheet.md"
DEFAULT_RESULTS = ROOT / "build" / "signoff" / "gastrimamp"
TYPICAL = "tt_3v3_27"
NOMINAL = {"cload": "100p", "vdd": "3.3", "temp": "27"}

PINS = {
    "VDDA": ("supply", "", "analog supply, 2.7 V to 3.6 V"),
    "VCCD": ("supply", "", "core supply of the trim logic and the shifters' low side"),
    "VSS": ("ground", "", "the one ground, also the substrate tap"),
    "INP": ("in", "VDDA", "non-inverting input"),
    "INN": ("in", "VDDA", "inverting input"),
    "OUT": ("out", "VDDA", "output, 100 pF || 25 kOhm nominal, stable from 30 pF to 180 pF"),
    "IBIAS": ("in", "VDDA", "bias current, 10 uA into the pin"),
    "trim_lv0": ("in", "VCCD", "trim code bit 0 (LSB) from the trim logic"),
    "trim_lv1": ("in", "VCCD", "trim code bit 1"),
    "trim_lv2": ("in", "VCCD", "trim code bit 2"),
    "trim_lv3": ("in", "VCCD", "trim code bit 3"),
    "trim_lv4": ("in", "VCCD", "trim code bit 4"),
    "trim_lv5": ("in", "VCCD", "trim code bit 5 (MSB)"),
    "cal_lv": ("in", "VCCD", "calibration mode, high from the calibration start to the restore"),
    "dec_lv": ("in", "VCCD", "decision phase, SW_C open and the amplifier run open loop"),
    "half_lv": ("in", "VCCD", "half-step DAC unit on, high from the calibration start to the last decision"),
    "cmp_lv": ("out", "VCCD", "decision, high when OUT rose in the decision phase"),
    "gain_lv0": ("in", "VCCD", "gain code bit 0 (LSB) from the trim logic, 0 for the op-amp"),
    "gain_lv1": ("in", "VCCD", "gain code bit 1"),
    "gain_lv2": ("in", "VCCD", "gain code bit 2 (MSB)"),
    "PGA_REF": ("in", "VDDA", "bottom of the gain ladder, 0.35 V to VDDA - 1.5 V from a low-impedance source in PGA mode"),
}

LOGIC_PINS = [
    ("clk", "in", "1 MHz clock"),
    ("en", "in", "a rising edge starts a calibration, and low resets the logic asynchronously. EN is the logic's only reset. Hold it low until VCCD and VDDA are up, and never tie it to VCCD."),
    ("cmp", "in", "from cmp_lv"),
    ("trim[5:0]", "out", "trim code, to trim_lv0 to trim_lv5, 32 after reset"),
    ("cal", "out", "to cal_lv"),
    ("half", "out", "to half_lv, high from the calibration start to the last decision"),
    ("dec", "out", "to dec_lv"),
    ("done", "out", "high once the code is set, normal mode is restored and OUT has settled for an input at the calibration level"),
    ("gain_in[2:0]", "in", "gain code from the register bank, 0 for the op-amp and 1 to 7 for G = 1 to 64"),
    ("gain[2:0]", "out", "gain_in passed through combinationally, except from the start of a calibration to DONE, when it holds the code that gain_in had as the calibration started; to gain_lv0 to gain_lv2"),
]

# The input and output ranges, CMRR, PSRR, the power-up time and the PGA's noise and settling
# only report, so make report runs them outside the sign-off and the README gives them.
APPLICATION = {
    "settle": "step.settle_us",
}


# Source of a bench's figures by the cells that its runs simulated from their layouts
DRAWN_NAMES = {
    frozenset({"gastrimamp_core"}): "extracted core",
    frozenset({"gastrimamp_core", "gastrimamp_pga"}): "extracted core and ladder",
    frozenset(): "schematic",
}


class SheetError(Exception):
    pass


@dataclass
class Value:
    corner: str
    sample: int | None
    conditions: dict
    value: float
    unit: str
    netlist: str


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    values: list = field(default_factory=list)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: cannot read ({error})") from None


def read_config():
    main = read_toml(CONFIG)
    includes = main.get("include", [])
    parts = [read_toml(ROOT / path) for path in ([includes] if isinstance(includes, str) else includes)]
    parts.append(main)

    def every(key):
        return [entry for part in parts for entry in part.get(key, [])]

    rows = [Row(spec["name"], spec["figure"], spec.get("about", spec["name"]), spec.get("unit", ""),
                spec.get("min"), spec.get("max"), spec.get("stretch", False)) for spec in every("spec")]
    return {
        "rows": rows,
        "corners": every("corner"),
        "benches": {bench["name"]: bench for bench in every("bench")},
        "drawn": {cell["name"] for cell in every("cell") if "layout" in cell},
    }


def pins():
    text = NETLIST.read_text()
    match = re.search(r"^\.subckt gastrimamp\s+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise SheetError(f"{NETLIST}: no .subckt gastrimamp")
    ports = match.group(1).replace("\n+", " ").split()
    unknown = [port for port in ports if port not in PINS]
    if unknown:
        raise SheetError(f"{NETLIST}: ports with no pin description here: {', '.join(unknown)}")
    return ports


# SIGN-OFF RESULTS

def read_values(results, rows):
    path = results / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError(f"{path}: not found, so {results} holds no sign-off "
                         "(make test, or signoff run signoff/gastrimamp.toml, writes it)")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: header is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            name, where, text = line["row"], line["where"] or "", line["value"]
            if name not in by_name:
                raise SheetError(f"{path}: line {number} names row {name}, which "
                                 f"{shown(CONFIG)} does not have (a run of another configuration?)")
            if text is None or not text.strip():
                continue
            try:
                value = float(text)
            except ValueError:
                raise SheetError(f"{path}: line {number} has value {text!r}") from None
            words = where.split()
            if not words:
                raise SheetError(f"{path}: line {number} has no corner")
            sample, conditions, rest = None, {}, words[1:]
            while rest:
                word = rest.pop(0)
                if word == "sample" and rest and rest[0].isdigit():
                    sample = int(rest.pop(0))
                elif "=" in word:
                    key, setting = word.split("=", 1)
                    conditions[key] = setting
                else:
                    raise SheetError(f"{path}: line {number} has an unreadable place {where!r}")
            by_name[name].values.append(Value(words[0], sample, conditions, value, line["unit"] or "",
                                              line["netlist"] or ""))


def read_report(results):
    path = results / "report.json"
    if not path.is_file():
        raise SheetError(f"{path}: not found, so {results} holds no finished sign-off")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        verdict, version, inputs = report["verdict"], report.get("version", "?"), report.get("inputs", {})
    except (ValueError, KeyError, TypeError) as error:
        raise SheetError(f"{path}: not a signoff report ({error})") from None
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return {"items": items, "notes": notes, "verdict": verdict, "version": version,
            "inputs": inputs, "date": date}


def changed_inputs(inputs):
    changed = []
    for name, digest in inputs.items():
        # Build outputs such as the GDS carry a time stamp, so only sources are compared.
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def bench_source(results, bench, config):
    if bench in ("model", "pga_model"):
        return "model against extracted core and ladder"
    if bench == "loop_mim":
        return "extracted core and ladder less the MIM overlap"
    if bench == "flow":
        return "flow"
    if "no_corners" in config["benches"].get(bench, {}):
        return "RTL"
    drawn = []
    for cells in (results / "spec" / bench).glob("*/cells.spice"):
        with open(cells, errors="replace") as handle:
            marks = {line.split(",")[0][2:] for line in handle if line.endswith(", extracted by Magic\n")}
        drawn.append(frozenset(marks))
    if drawn:
        if len(set(drawn)) > 1:
            return "extracted core in some runs"
        return DRAWN_NAMES.get(drawn[0], "schematic")
    return DRAWN_NAMES.get(frozenset(config["drawn"]), "schematic")


def reasons(rows, report):
    """Why a row is not met or not run: signoff/pending's entry, else the sign-off's own text."""
    found = {}
    for row in rows:
        item = report["items"].get(row.name)
        if item and item.get("status") != "pass":
            found[row.name] = item.get("text", "")
    for note in report["notes"]:
        match = re.match(r"stretch row (\w+), not measured: (.*)", note)
        if match:
            found[match.group(1)] = match.group(2)
    if PENDING.is_file():
        for line in PENDING.read_text().splitlines():
            words = line.split(None, 1)
            if len(words) == 2 and not line.startswith("#"):
                name = words[0].rsplit(":", 1)[-1]
                found[name] = f"signoff/pending gives: {words[1].strip()}"
    return found


# FIGURES

def number(value):
    if value == 0:
        return "0"
    if 1e-2 <= abs(value) < 1e5:
        return f"{value:.3g}"
    return f"{value:.1e}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}{unit}"
    elif row.low is not None:
        text = f">= {number(row.low)}{unit}"
    elif row.high is not None:
        text = f"<= {number(row.high)}{unit}"
    else:
        text = "none"
    return text + (" (stretch)" if row.stretch else "")


def typical(values):
    at_typical = [value for value in values if value.corner == TYPICAL and value.sample is None]
    nominal = [value for value in at_typical
               if all(NOMINAL.get(key) == setting for key, setting in value.conditions.items())]
    if len(nominal) == 1:
        return nominal[0].value
    if len(at_typical) == 1:
        return at_typical[0].value
    return None


def status(row):
    if not row.values:
        return "not run"
    if row.low is None and row.high is None:
        return "reported"
    outside = [value for value in row.values
               if (row.low is not None and value.value < row.low)
               or (row.high is not None and value.value > row.high)]
    return "missed" if outside else "met"


def results_table(rows, sources, label):
    lines = ["| Row | Figure | Min | Typ | Max | Values | Limit | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        limit = limit_text(row)
        if not row.values:
            lines.append(f"| {row.name} | {row.figure} | not run | not run | not run | 0 | {limit} "
                         f"| not run | - | - |")
            continue
        numbers = [value.value for value in row.values]
        middle = typical(row.values)
        unit = f" {row.unit}" if row.unit else ""
        lines.append(
            f"| {row.name} | {row.figure} | {number(min(numbers))}{unit} "
            f"| {'-' if middle is None else number(middle) + unit} | {number(max(numbers))}{unit} "
            f"| {len(numbers)} | {limit} | {status(row)} | {sources[row.name]} | {label} |")
    return lines


def worst_place(value):
    place = value.corner + (f" sample {value.sample}" if value.sample is not None else "")
    return " ".join([place] + [f"{key}={setting}" for key, setting in value.conditions.items()])


def condition_text(value):
    return ", ".join(f"{key} {setting}" for key, setting in value.conditions.items()) or "-"


def application_table(rows, corners, sources, label):
    by_name = {row.name: row for row in rows}
    lines = ["| Row | Figure | Condition | " + " | ".join(corners) + " | Source | Run |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, figure in APPLICATION.items():
        row = by_name.get(name)
        if row is None or not row.values:
            lines.append(f"| {name} | {figure} | - | " + " | ".join(["not run"] * len(corners))
                         + " | - | - |")
            continue
        unit = f" {row.unit}" if row.unit else ""
        conditions = []
        for value in row.values:
            if condition_text(value) not in conditions:
                conditions.append(condition_text(value))
        for condition in conditions:
            cells = []
            for corner in corners:
                found = [value.value for value in row.values
                         if value.corner == corner and condition_text(value) == condition]
                if not found:
                    cells.append("not run")
                elif len(found) == 1:
                    cells.append(number(found[0]) + unit)
                else:
                    cells.append(f"{number(min(found))} to {number(max(found))}{unit} ({len(found)})")
            lines.append(f"| {name} | {row.figure} | {condition} | " + " | ".join(cells)
                         + f" | {sources[name]} | {label} |")
    return lines


def application_notes(rows):
    by_name = {row.name: row for row in rows}
    lines = [f"- {name}: {by_name[name].about}." for name in APPLICATION if name in by_name]
    absent = [name for name in APPLICATION if name not in by_name]
    if lines:
        lines = ["The configuration describes each of these rows as follows:", ""] + lines + [""]
    if absent:
        lines.append(f"The configuration has no row {', '.join(absent)}, so these were not run.")
    return lines


def operating_conditions(corners):
    def span(key, unit, pick):
        settings = sorted({pick(corner) for corner in corners})
        nominal = pick(next(corner for corner in corners if corner["name"] == TYPICAL))
        return f"| {key} | {number(settings[0])} | {number(nominal)} | {number(settings[-1])} | {unit} |"

    return [
        "| Condition | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        span("VDDA", "V", lambda corner: corner["vdd"]),
        span("VCCD", "V", lambda corner: corner["params"]["vccd"]),
        span("Temperature", "C", lambda corner: corner["temp"]),
        "| IBIAS | | 10 | | uA |",
        "| CLK | | 1 | | MHz |",
        "| Load capacitance | 30 | 100 | 180 | pF |",
        "| Load resistance | | 25 | | kOhm |",
    ]


# DOCUMENT

def pga_table(pga, label, source):
    errors, bandwidth = pga["errors"], pga["bandwidth"]
    typical = errors.get(f"{TYPICAL}_ref_end_0") or errors.get(f"{TYPICAL}_ref_end_0.0")
    out = [
        f"Gain error from the pga_gain bench, run {label}, {source}. Min and max are taken over the "
        f"{len(errors)} runs of that bench (every corner, both ends of the PGA_REF range and the "
        "mismatch samples), typ is tt_3v3_27 with nominal devices and PGA_REF at 0.35 V. Each value is "
        "the larger of the error with OUT at mid-scale and with OUT at SW_TOP's worst level. The "
        "bandwidth is the -3 dB frequency at 100 pF || 25 kOhm from the pga_loop bench. With OUT near "
        "PGA_REF the error is larger and is not in the table.",
        "",
        "| Code | G | Gain error min (%) | typ (%) | max (%) | Bandwidth typ (kHz) |",
        "|---|---|---|---|---|---|",
    ]
    for index, gain in enumerate(plots.GAINS):
        column = [values[index] for values in errors.values()]
        typ = f"{typical[index]:+.3f}" if typical else "-"
        band = bandwidth.get(TYPICAL)
        out.append(f"| {index + 1} | {gain} | {min(column):+.3f} | {typ} | {max(column):+.3f} | "
                   f"{number(band[index]) if band else '-'} |")
    return out


def write_sheet(results, label, report, config, rows, sources, images, changed, about="", pga=None):
    corners = [corner["name"] for corner in config["corners"]]
    where = shown(results)
    why = reasons(rows, report)
    source = {bench: sources.get(bench) for bench in ("loop", "step", "whole", "noise")}

    def figure(image, text, bench):
        caption = f"{text}, {TYPICAL}, {source[bench]}, {bench} bench, run {label}."
        return [f"![{text}](img/{images[image]})", "", f"*{caption}*"]

    out = [
        f"<!-- Generated by doc/datasheet.py from run {label} ({where}). Do not edit by hand: "
        "run make datasheet. -->",
        "# gastrimamp",
        "",
        "gastrimamp is a general-purpose op-amp IP for the analog peripherals of a microcontroller, "
        "in SKY130. It drives a pin loaded with 100 pF || 25 kOhm and stays stable from 30 pF to 180 pF. "
        "It runs from VDDA 2.7 V to 3.6 V at -40 C to 105 C. At every power-up it trims its own input "
        "offset to within ±0.6 mV. The amplifier has three stages with active-feedback frequency "
        "compensation (AFFC), built in g5v0d10v5 devices. A successive-approximation search in "
        "SystemVerilog, on the 1.8 V core supply VCCD, sets a 6-bit current trim DAC in the input stage.",
        "",
        "## Blocks",
        "",
        "- Input stage (gm1) with the 6-bit trim DAC and a half-step unit that is on during trials only, "
        "so the search rounds to the nearest code.",
        "- High-gain block (HGB): gm2 and gm3 with the Miller capacitor Cm.",
        "- High-speed block (HSB): the feedforward stage Mf and the feedback stage Ma with Ca, "
        "closed around V1 through C1.",
        "- Bias block: every bias line from IBIAS, the trim unit current and the replica of the feedback stage.",
        "- Calibration block: the input, sample and feedback switches (SW_IN, SW_SH, SW_F, SW_C), "
        "the vcm_cal reference, the auto-zeroed sense inverters on OUT and the level shifters.",
        "- Trim logic (trim_sar) on VCCD.",
        "",
        "In normal mode SW_IN and SW_C are closed and the amplifier is a plain AFFC op-amp. When EN rises "
        "the logic takes two cycles of the 1 MHz clock to synchronise EN, three of follower reset, four "
        "for each of the six bits and two of follower at the final code, and then restores normal mode. "
        "Each bit has two cycles of reset as a follower of the calibration level and two of decision "
        "with SW_C open, where the amplifier is an open-loop comparator. DONE rises one cycle after the "
        "restore as a buffer (edge 32 after EN) and eight cycles after it in PGA mode (edge 39), once "
        "the closed ladder loop has settled.",
        "",
        "## Pins",
        "",
        "The analog part is the subcircuit gastrimamp in spice/gastrimamp.spice.",
        "",
        "| Pin | Direction | Domain | Function |",
        "|---|---|---|---|",
    ]
    out += [f"| {port} | {PINS[port][0]} | {PINS[port][1] or '-'} | {PINS[port][2]} |" for port in pins()]
    out += [
        "",
        "The trim logic (trim_sar in rtl/trim_sar.sv) runs on VCCD and drives the pins above through "
        "sky130_fd_sc_hd__buf_2 cells.",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
    ]
    out += [f"| {name} | {direction} | {text} |" for name, direction, text in LOGIC_PINS]
    out += [
        "",
        "## Operating conditions",
        "",
        "Min and max are the sign-off corners' extremes, and typ is the tt_3v3_27 corner.",
        "",
    ]
    out += operating_conditions(config["corners"])
    out += [
        "",
        "## Results",
        "",
        f"Every row of {shown(CONFIG)} is listed below in its order, with the values of run "
        f"{label}. Min and max are taken over every corner, load, supply order, sweep point and mismatch "
        "sample that the row takes, and Values gives their number. Typ is the value at tt_3v3_27 with "
        "nominal devices (no mismatch sample), at 100 pF, 3.3 V and 27 C where the row sweeps load, "
        "supply or temperature, or the row's one value at tt_3v3_27 where it has only one. A dash means "
        "the row has no such single value. Status is met when every value is within the limit.",
        "",
        "The source is what was simulated. \"extracted core\" means the input stage, HGB, HSB and their "
        "capacitors came from the core's layout, extracted with capacitance only, and the bias and "
        "calibration blocks from their schematics. \"extracted core and ladder\" adds the PGA cell "
        "(ladder, SW_TOP, tap switches, decoder and gain shifters) from its layout. \"RTL\" rows ran the trim logic alone, "
        "\"flow\" rows come from the logic's place-and-route flow and \"model\" rows from the Python model.",
        "",
    ]
    out += results_table(rows, sources, label)
    out += [
        "",
        "| Run | What |",
        "|---|---|",
        f"| {label} | {about}signoff {report['version']} results in {where}, report.json of {report['date']}, "
        f"verdict SIGNOFF {report['verdict']} |",
        "",
    ]
    if changed:
        out += [f"These inputs of the run differ from the checkout that generated this sheet: "
                f"{', '.join(changed)}.", ""]
    missing = [row for row in rows if status(row) in ("not run", "missed")]
    if missing:
        out += ["These rows are not met or were not run:", ""]
        for row in missing:
            state = status(row)
            if state == "missed":
                worst = max(row.values, key=lambda value: max(
                    (row.low - value.value) if row.low is not None else float("-inf"),
                    (value.value - row.high) if row.high is not None else float("-inf")))
                state += f", worst {number(worst.value)} {row.unit} at {worst_place(worst)}"
            out.append(f"- {row.name} ({state}). {why.get(row.name, 'No reason is recorded.')}")
        out.append("")

    out += [
        "## Programmable-gain mode",
        "",
        "A gain code GAIN[2:0] from 1 to 7 (gain_in of the trim logic) closes SW_TOP between OUT and "
        "the top of a ladder of 64 res_high_po units, whose bottom is wired to PGA_REF, and one tap "
        "switch from the ladder to the inverting input. SW_IN on INN stays open, so the INN pin is "
        "unused. Then OUT = PGA_REF + G (INP - PGA_REF) with G = 2^(code - 1), from 1 to 64. Code 0 "
        "is the op-amp, with the ladder out of circuit. Outside a calibration the gain code passes through the logic "
        "combinationally, and a change needs no clock.",
        "",
        "- PGA_REF must lie from 0.35 V to VDDA - 1.5 V, inside the input range, and be driven from a "
        "low-impedance source. Its resistance Rs adds to the bottom of the ladder and lowers the "
        "gain by Rs (G - 1) / 131 kOhm, so 2 Ohm costs 0.1 % at G = 64 and 19 Ohm costs 0.1 % at "
        "G = 8. At G = 1 the gain does not depend on Rs. A ground-referenced PGA at high gain would "
        "put INP below the input range.",
        "- With the signal on PGA_REF and the reference on INP, the same ladder gives the inverting "
        "gain -(G - 1) from PGA_REF to OUT. Row pga_inverting_error holds -7 at G = 8.",
        "- A calibration in PGA mode samples PGA_REF instead of vcm_cal, so the trim is found at the "
        "PGA's own common mode. Set PGA_REF and the gain code before EN rises, and calibrate again "
        "after PGA_REF moves by more than 0.5 V. The logic holds the gain code from the calibration "
        "start to DONE, so a change in between takes effect at DONE. Row pga_offset holds the "
        "calibrated offset at G = 64, referred to the input, with PGA_REF at both ends of its range.",
        "- DONE means that OUT is valid for an input at the calibration level: within 0.1 mV of its "
        "settled value, referred to the input, with INP at 0.5 V as a buffer and at PGA_REF in PGA mode "
        "(rows done_error and done_error_pga). A live input in PGA mode moves OUT by G times its "
        "distance from PGA_REF once the ladder closes at the restore, and that settles like a step. "
        "A full-scale output at G = 64 takes about 5.4 time constants to come within 0.1 mV, referred "
        "to the input, and the time constant is 4.8 us at tt_3v3_27 and about 6.3 us at ss and 105 C, "
        "so a converter started on DONE must allow up to 34 us more for a live input. The pga_settle "
        "bench of `make report` gives the time after DONE for INP 10 mV above PGA_REF.",
        "- The kit's res_high_po model has no voltage coefficient in ngspice, so the ladder's "
        "nonlinearity is not simulated.",
        "",
    ]
    if pga:
        out += pga_table(pga, label, sources.get("pga_gain_error", "extracted core"))
        out += [
            "",
            f"![PGA bandwidth](img/{images['pga']})",
            "",
            f"*-3 dB bandwidth against gain at each corner, {sources.get('pga_bandwidth', '')}, "
            f"pga_loop bench, run {label}.*",
            "",
            "![PGA cell layout](img/layout_pga.png)",
            "",
            "*The PGA cell (ladder, SW_TOP, tap switches, decoder and gain shifters) as drawn by "
            "layout/gastrimamp_pga.tcl, pictured by layout/plot.py from its GDS, not from the sign-off run.*",
            "",
        ]
    out += [
        "## Application figures",
        "",
        "These figures have no limit and are given for application work. The input and output "
        "ranges, CMRR, PSRR, and the PGA's noise and settling "
        "only report, so `make report` runs them outside the sign-off, and the README gives their "
        "figures with the run that made them.",
        "",
    ]
    out += application_notes(rows)
    out += [
        "",
        "The settling time (settle) is taken from the step bench, a 20 mV step from 0.49 V in unity "
        "gain into each load with 25 kOhm. It is the last instant after the step at which OUT lies "
        "more than 20 uV (0.1 % of the step) from its level 8 us to 10 us after the step.",
        "",
    ]
    out += application_table(rows, corners, sources, label)
    out += [
        "",
        "## Plots",
        "",
        "### Loop gain",
        "",
        "Outer loop (solid) and inner active loop (dotted) at 30 pF, 100 pF and 180 pF, each by a "
        "Tian probe and computed with meas/loopgain.py.",
        "",
        *figure("loop", "Loop gains", "loop"),
        "",
        "### Step response",
        "",
        "OUT after a 20 mV step in unity gain at each load. The overshoot and settling time in the "
        "legend are the ones the step bench printed.",
        "",
        *figure("step", "Step response", "step"),
        "",
        "### Calibration from power-up",
        "",
        "VDDA and VCCD ramp from zero and EN rises at 14.3 us. OUT moves by up to a few volts in the "
        "first trials, because each decision runs the amplifier open loop, and is back at INP once "
        "DONE rises.",
        "",
        *figure("calibration", "Power-up and calibration", "whole"),
        "",
        "### Noise",
        "",
        "Input-referred noise density of the follower in normal mode from 10 Hz to 10 MHz, from the "
        "noise bench's second .noise sweep.",
        "",
        *figure("noise", "Input noise density", "noise"),
        "",
        "### Offset distribution of the model",
        "",
        "Calibrated offsets drawn by the Python model, not simulated on transistors. The legend "
        "gives each corner's share of draws outside ±0.6 mV.",
        "",
        f"![Calibrated offset]({'img/' + images['model']})",
        "",
        f"*Calibrated offset at {', '.join(corners)}, from the model (offset_draws.txt of the model "
        f"bench), run {label}.*",
        "",
        "### Core layout",
        "",
        "The core as drawn by layout/gastrimamp_core.tcl, pictured by layout/plot.py from its GDS. "
        "make datasheet does not redraw it.",
        "",
        "![Core layout](img/layout_core.png)",
        "",
        "*Core layout, from the GDS of layout/gastrimamp_core.tcl, not from the sign-off run.*",
        "",
    ]
    return "\n".join(out)


def default_label():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SheetError("git rev-parse failed: give the run a label with --run") from None
    return f"make test at {commit}"


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off.")
    parser.add_argument("results", nargs="?", default=str(DEFAULT_RESULTS),
                        help="the sign-off folder (default build/signoff/gastrimamp)")
    parser.add_argument("--run", default="", help="run label (default: make test at the checkout's commit)")
    parser.add_argument("--about", default="", help="what the run was, for the sheet's run table")
    arguments = parser.parse_args()
    results = Path(arguments.results).resolve()

    try:
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            raise SheetError("matplotlib is not installed for this Python") from None
        if not (results / "report.json").is_file():
            raise SheetError(f"{results} holds no sign-off (no report.json): run make test first, "
                             "or name a sign-off folder")
        config = read_config()
        pins()
        report = read_report(results)
        rows = config["rows"]
        read_values(results, rows)
        label = arguments.run or f"{default_label()}, {report['date']}"
        benches = {row.figure.split(".")[0] for row in rows} | {"loop", "step", "whole", "noise", "pga_loop"}
        sources = {bench: bench_source(results, bench, config) for bench in benches}
        sources.update({row.name: sources[row.figure.split(".")[0]] for row in rows})
        corners = [corner["name"] for corner in config["corners"]]
        data = plots.load_all(results / "spec", corners)
    except (SheetError, InputError) as error:
        for line in str(error).splitlines():
            print(f"make datasheet: {line}", file=sys.stderr)
        print("make datasheet: nothing written", file=sys.stderr)
        return 1

    # Draw into a scratch folder first, so a failure leaves doc/ as it was.
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        images = plots.draw_all(data, folder, {
            "loop": f"{TYPICAL}, {sources['loop']}, loop bench, run {label}",
            "step": f"{TYPICAL}, {sources['step']}, step bench, run {label}",
            "calibration": f"{TYPICAL}, {sources['whole']}, whole bench, run {label}",
            "noise": f"{TYPICAL}, {sources['noise']}, noise bench, run {label}",
            "model": f"model bench, run {label}",
            "pga": f"{sources['pga_loop']}, pga_loop bench, run {label}",
        })
        text = write_sheet(results, label, report, config, rows, sources, images,
                           changed_inputs(report["inputs"]), f"{arguments.about}, " if arguments.about else "",
                           data["pga"])
        plots.IMAGES.mkdir(exist_ok=True)
        for name in images.values():
            shutil.copyfile(folder / name, plots.IMAGES / name)
    temporary = OUTPUT.with_suffix(".md.new")
    temporary.write_text(text)
    os.replace(temporary, OUTPUT)
    print(f"wrote {shown(OUTPUT)} and {len(images)} plots in {shown(plots.IMAGES)} from {results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
