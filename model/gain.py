import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.mismatch import poly_sigma
from model.offset import ModelError

GAINS = (1, 2, 4, 8, 16, 32, 64)

# Ladder from the top down: the units between each tap and the next, then Rg, two series
# pairs of units in parallel below the G = 64 tap
SEGMENT_UNITS = (32, 16, 8, 4, 2, 1)
RG_UNITS = 4

# Drawn unit, res_high_po_5p73 (um)
UNIT_WIDTH = 5.73
UNIT_LENGTH = 35.0

DRAWS = 10_000
SEED = 1


@dataclass(frozen=True)
class GainParameters:
    """What the PGA block benches give at one corner, one gain and one level of OUT."""

    gain: int
    tap_ratio: float            # (tap - PGA_REF) / (ladder top - PGA_REF), ladder alone
    ladder_ohm: float           # ladder top to PGA_REF
    switch_ohm: float           # SW_TOP, incremental between the two levels of OUT
    open_loop_gain: float       # OUT over (inp_i - inn_i), ladder and 25 kOhm on OUT
    common_mode_error: float    # change of (inp_i - inn_i) for each volt of input common mode

    def __post_init__(self):
        if self.gain not in GAINS:
            raise ModelError(f"gain {self.gain} is not one of {', '.join(map(str, GAINS))}")
        for name in ("tap_ratio", "ladder_ohm", "switch_ohm", "open_loop_gain", "common_mode_error"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"{name} = {value!r} is not a number")
        if not 0.0 < self.tap_ratio <= 1.0:
            raise ModelError(f"tap ratio {self.tap_ratio} outside 0 to 1")
        if not 0.0 < self.ladder_ohm < math.inf:
            raise ModelError(f"ladder resistance {self.ladder_ohm} Ohm is not positive and finite")
        if not 0.0 <= self.switch_ohm < self.ladder_ohm:
            raise ModelError(f"SW_TOP resistance {self.switch_ohm} Ohm outside 0 to the ladder's")
        if not self.open_loop_gain > 0.0:
            raise ModelError(f"open-loop gain {self.open_loop_gain} is not positive")
        if not abs(self.common_mode_error) < 1.0:
            raise ModelError(f"common-mode error {self.common_mode_error} is not below 1")


# CLOSED LOOP
# inn_i  = PGA_REF + beta (OUT - PGA_REF), beta = tap ratio x Rtot / (Rtot + Ron)
# inp_i - inn_i = OUT / A0 + k x common mode + offset
# OUT / INP = (1 - k) / (beta + 1 / A0) = (1 - k) / beta x T0 / (1 + T0), T0 = A0 beta
def feedback(p):
    return p.tap_ratio * p.ladder_ohm / (p.ladder_ohm + p.switch_ohm)


def loop_gain(p):
    return p.open_loop_gain * feedback(p)


def closed_loop_gain(p):
    return (1.0 - p.common_mode_error) / (feedback(p) + 1.0 / p.open_loop_gain)


def gain_error_pct(p):
    return 100.0 * (closed_loop_gain(p) / p.gain - 1.0)


def error_terms_pct(p):
    """The four first-order parts of the gain error, whose sum is gain_error_pct to second order."""
    return {
        "ladder": 100.0 * (1.0 / (p.gain * p.tap_ratio) - 1.0),
        "switch": 100.0 * p.switch_ohm / p.ladder_ohm,
        "loop": -100.0 / loop_gain(p),
        "common_mode": -100.0 * p.common_mode_error,
    }


# UNIT MISMATCH
def kit_coefficients(pdk_root):
    """Body and head mismatch coefficients of res_high_po as the kit's model applies them.

    The body's sheet resistance is scaled by c_body / sqrt(W L) and the head's by
    c_head / sqrt(W), both with the drawn W and L of the unit. The subcircuit is read to
    confirm that form, and the coefficients are read from the kit's global parameters.
    """
    folder = Path(pdk_root) / "sky130A/libs.tech/combined/continuous"
    resistors = folder / "models_resistors.spice"
    globals_ = folder / "models_global.spice"
    for path in (resistors, globals_):
        if not path.is_file():
            raise ModelError(f"{path}: the kit's model file is missing")

    text = resistors.read_text()
    match = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{resistors}: no subcircuit sky130_fd_pr__res_high_po")
    subcircuit = match.group(0)

    def coefficient(model, area):
        found = re.search(rf"^\.model\s+{model}\s+r\s*\n\+\s*rsh\s*=\s*\{{(.*?)\}}\s*$", subcircuit, re.MULTILINE)
        if not found:
            raise ModelError(f"{resistors}: no rsh line for {model} in sky130_fd_pr__res_high_po")
        term = re.search(r"\*\(1\+(sw_mm_\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\((.*?)\)\)",
                         found.group(1).replace(" ", ""))
        if not term or term.group(2) != area:
            raise ModelError(f"{resistors}: {model} does not scale its mismatch by 1/sqrt({area})")
        value = re.search(rf"^\+?\s*{term.group(1)}\s*=\s*([-+0-9.eE]+)", globals_.read_text(), re.MULTILINE)
        if not value:
            raise ModelError(f"{globals_}: no value for {term.group(1)}")
        return float(value.group(1))

    return coefficient("rbody_model", "w*l*mult"), coefficient("rhead_model", "w*mult")


def unit_sigma(head_ohm, body_ohm, coefficients):
    """Relative sigma of one unit's resistance."""
    return poly_sigma(head_ohm, body_ohm, UNIT_WIDTH, UNIT_LENGTH, coefficients)


def ladder_gains(units, rg):
    """Gains of every tap from unit resistances, one row a draw.

    units holds the 63 series units from the top down, rg the four units of Rg.
    """
    units = np.atleast_2d(units)
    rg = np.atleast_2d(rg)
    bottom = 1.0 / (1.0 / (rg[:, 0] + rg[:, 1]) + 1.0 / (rg[:, 2] + rg[:, 3]))
    below = bottom[:, None] + np.cumsum(units[:, ::-1], axis=1)[:, ::-1]
    taps = np.concatenate([below[:, np.cumsum((0,) + SEGMENT_UNITS[:-1])], bottom[:, None]], axis=1)
    return taps[:, :1] / taps


def draw_gain_errors(sigma, draws=DRAWS, seed=SEED):
    """Gain errors (%) of the ladder alone over unit mismatch draws, one column a gain."""
    if draws < 2:
        raise ModelError("at least two draws needed for a spread")
    if not 0.0 <= sigma < 0.1:
        raise ModelError(f"unit sigma {sigma} outside 0 to 10 %")
    rng = np.random.default_rng(seed)
    units = 1.0 + sigma * rng.standard_normal((draws, sum(SEGMENT_UNITS)))
    rg = 1.0 + sigma * rng.standard_normal((draws, RG_UNITS))
    return 100.0 * (ladder_gains(units, rg) / np.array(GAINS) - 1.0)


def three_sigma_pct(errors):
    return {gain: 3.0 * float(np.std(errors[:, n])) for n, gain in enumerate(GAINS)}


def with_spread_pct(nominal, spread):
    """The nominal gain error moved outward by the mismatch spread, on the side where it lies."""
    if not spread >= 0.0:
        raise ModelError(f"spread {spread} is not a positive number")
    return nominal + math.copysign(spread, nominal)
