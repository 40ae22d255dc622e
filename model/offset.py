from dataclasses import dataclass, field

BITS = 6
RESET_CODE = 32
CODES = 1 << BITS


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class TrimParameters:
    """What the block benches give at one corner and one mismatch sample (mV unless named)."""

    pretrim_mv: float               # follower offset at the reset code, normal mode
    weights_mv: tuple               # own weight of bits 0 to 5, normal mode
    half_mv: float                  # half-step unit, reset phase
    reset_shift_mv: float           # reset phase less normal mode, code 32, half-step unit off
    threshold_mv: float             # reset-phase residue at which the decision flips
    polarity: int = 1               # +1 when cmp is high above the threshold
    comparator_noise_mv: float = 0.0
    gain_db: float = float("inf")
    noise_nv: float = 0.0
    extra: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        if len(self.weights_mv) != BITS:
            raise ModelError(f"{len(self.weights_mv)} bit weights given, {BITS} needed")
        if self.polarity not in (1, -1):
            raise ModelError(f"polarity must be +1 or -1, not {self.polarity}")


def bit(code, k):
    return (code >> k) & 1


# OFFSET AND RESIDUE
# offset(code)  = pretrim + sum over k of (b_k(code) - b_k(32)) w_k
# residue(code) = offset(code) + reset shift + half-step unit
def offset_mv(p, code):
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} outside 0 to {CODES - 1}")
    return p.pretrim_mv + sum((bit(code, k) - bit(RESET_CODE, k)) * w for k, w in enumerate(p.weights_mv))


def residue_mv(p, code):
    return offset_mv(p, code) + p.reset_shift_mv + p.half_mv


def step_mv(p):
    """Mean trim step over the span."""
    return (offset_mv(p, CODES - 1) - offset_mv(p, 0)) / (CODES - 1)


def over_corrects(p, code, noise_mv=0.0):
    """The comparator's decision on one trial (cmp high)."""
    return p.polarity * (residue_mv(p, code) + noise_mv - p.threshold_mv) > 0.0


# SEARCH
# trim_sar keeps a trial bit unless the trial over-corrects, from bit 5 down.
def search(p, noise_mv=None):
    """Final code and the trial codes, with one noise sample a decision if given."""
    code = 0
    trials = []
    for n, k in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << k)
        trials.append(trial)
        noise = 0.0 if noise_mv is None else noise_mv[n]
        if not over_corrects(p, trial, noise):
            code = trial
    return code, trials


def calibrated_offset_mv(p):
    code, _ = search(p)
    return offset_mv(p, code)


def boundary_steps(p):
    """Distance of the pre-trim offset from the nearest code boundary, in trim steps.

    Moving the pre-trim offset by a trial's margin flips that trial's decision, so the
    smallest margin over the six trials is the distance to the next code boundary.
    """
    _, trials = search(p)
    margin = min(abs(residue_mv(p, trial) - p.threshold_mv) for trial in trials)
    return margin / abs(step_mv(p))


def worst(values):
    """The value of largest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick a worst from")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best
