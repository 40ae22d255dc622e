import math

import numpy as np

from model.offset import BITS, RESET_CODE, ModelError

# Threshold-voltage mismatch of the kit's thick-oxide devices, mV um
PELGROM_PMOS_MV_UM = 12.0
PELGROM_NMOS_MV_UM = 8.2

# res_high_po: the body's sheet resistance moves by POLY_BODY / sqrt(W L), the head's by
# POLY_HEAD / sqrt(W), with the drawn W and L in um
POLY_BODY = 0.0206
POLY_HEAD = 0.063

# Device areas, um2
PAIR_SIDE_AREA = 8 * 20.0 * 2.0       # eight fingers W = 20, L = 2, and the replica's sides
LOAD_AREA = 32.0 * 8.0
UNIT_AREA = 0.5 * 20.0
REFERENCE_UNITS = 16                  # unit references in the bias block
REPLICA_MIRROR_AREA = 4.0 * 4.0
DELTA_FINGER_AREA = 1.0 * 4.0         # the 1:8 copy, eight fingers against one
FBS_SOURCE_AREA = 12 * 40.0 * 12.0    # Mc1 and Mb1, twelve fingers W = 40, L = 12
FBS_FOLLOWER_AREA = 8 * 24.0 * 2.0    # Ma and Mb2, eight fingers W = 24, L = 2
FBS_SOURCE_FINGERS = 12
FBS_FOLLOWER_FINGERS = 8
POLY_WIDTH = 1.41                     # Rc2 and its copy, and the load's degeneration
RC2_LENGTH = 70.0
LOAD_RESISTOR_LENGTH = 60.0

DRAWS = 10_000
SEED = 1
LIMIT_MV = 0.6


def poly_sigma(head_ohm, body_ohm, width, length, coefficients=(POLY_BODY, POLY_HEAD)):
    """Relative sigma of one res_high_po from its head and body resistances."""
    if not (head_ohm > 0.0 and body_ohm > 0.0):
        raise ModelError(f"poly head {head_ohm} Ohm and body {body_ohm} Ohm must both be positive")
    body_coefficient, head_coefficient = coefficients
    body = body_ohm * body_coefficient / math.sqrt(width * length)
    head = head_ohm * head_coefficient / math.sqrt(width)
    return math.hypot(body, head) / (head_ohm + body_ohm)


def pretrim_terms(p):
    """Input-referred sigma of the pre-trim offset from each matched pair of parts, mV.

    The replica sets Ma's gate so that Rc2 sinks what Mc1 sources, so a mismatch between
    the FBS and its replica leaves a current in V1, referred by the threshold bench's gm1.
    """
    extra = p.extra
    gm1 = 8.0 * extra["gm_pair_finger_us"]
    gm_load = extra["gm_load_us"] / (1.0 + 1e-3 * extra["gm_load_us"] * extra["load_degeneration_kohm"])
    load_drop_mv = extra["load_degeneration_kohm"] * 0.5 * extra["tail_ua"]
    load_resistor = poly_sigma(extra["load_head_ohm"], extra["load_body_ohm"], POLY_WIDTH, LOAD_RESISTOR_LENGTH)

    v1_us = extra["gm1_us"]
    fbs_ua = extra["fbs_ua"]
    source_gm_id = FBS_SOURCE_FINGERS * extra["gm_source_us"] / fbs_ua
    follower_kohm = extra["rc2_kohm"] + 1e3 / (FBS_FOLLOWER_FINGERS * extra["gm_follow_us"])
    rc2 = poly_sigma(extra["rc2_head_ohm"], extra["rc2_body_ohm"], POLY_WIDTH, RC2_LENGTH)

    return {
        "pair": math.sqrt(2.0) * PELGROM_PMOS_MV_UM / math.sqrt(PAIR_SIDE_AREA),
        "load": math.sqrt(2.0) * PELGROM_NMOS_MV_UM / math.sqrt(LOAD_AREA) * gm_load / gm1,
        "load_resistors": math.sqrt(2.0) * load_resistor * load_drop_mv * gm_load / gm1,
        "fbs_source": math.sqrt(2.0) * fbs_ua * source_gm_id * PELGROM_PMOS_MV_UM / math.sqrt(FBS_SOURCE_AREA) / v1_us,
        "fbs_follower": math.sqrt(2.0) * 1e3 * PELGROM_NMOS_MV_UM / math.sqrt(FBS_FOLLOWER_AREA) / follower_kohm / v1_us,
        "fbs_resistor": math.sqrt(2.0) * 1e3 * rc2 * fbs_ua * extra["rc2_kohm"] / follower_kohm / v1_us,
    }


def sigmas(p):
    """Mismatch sigmas from the kit's coefficients, the areas and the fitted bias points.

    Returns the pre-trim offset sigma in mV (every term of pretrim_terms), the relative
    sigma of one DAC unit's current, and the relative sigma that every unit shares through
    the trim reference (replica pair, its mirror, the 1:8 copy and the unit references).
    """
    extra = p.extra
    pair = PELGROM_PMOS_MV_UM / math.sqrt(PAIR_SIDE_AREA)
    pretrim = math.sqrt(sum(value ** 2 for value in pretrim_terms(p).values()))

    # gm/Id in 1/mV
    unit_gm_id = extra["gm_unit_us"] / extra["unit_na"]
    mirror_gm_id = 2e-3 * extra["gm_mirror_us"] / extra["tail_ua"]
    delta_gm_id = extra["gm_delta_us"] / extra["delta_finger_na"]
    unit = unit_gm_id * PELGROM_PMOS_MV_UM / math.sqrt(UNIT_AREA)

    # shared by every unit
    difference_ua = 8.0 * 1e-3 * extra["delta_finger_na"]
    replica = math.sqrt(2.0) * pair / extra["replica_mv"]
    mirror = (mirror_gm_id * math.sqrt(2.0) * PELGROM_NMOS_MV_UM / math.sqrt(REPLICA_MIRROR_AREA)
              * 0.5 * extra["tail_ua"] / difference_ua)
    copy = delta_gm_id * PELGROM_NMOS_MV_UM * math.sqrt(1.0 / (8 * DELTA_FINGER_AREA) + 1.0 / DELTA_FINGER_AREA)
    references = unit_gm_id * PELGROM_PMOS_MV_UM / math.sqrt(REFERENCE_UNITS * UNIT_AREA)
    common = math.sqrt(replica ** 2 + mirror ** 2 + copy ** 2 + references ** 2)
    return pretrim, unit, common


def draw_offsets(p, draws=DRAWS, seed=SEED):
    """Calibrated offsets (mV) of mismatch draws around the fitted corner, with noise.

    Each draw takes a pre-trim offset from the parts of pretrim_terms, a trim reference shared by
    every unit, bit weights from the DAC units, one low-frequency noise sample for the whole
    search and one sample a decision.
    The comparator's threshold is held at its fitted value.
    """
    if draws < 1:
        raise ModelError("at least one draw needed")
    rng = np.random.default_rng(seed)
    sigma_pretrim, sigma_unit, sigma_common = sigmas(p)

    pretrim = p.pretrim_mv + sigma_pretrim * rng.standard_normal(draws)
    common = 1.0 + sigma_common * rng.standard_normal(draws)
    weights = np.array(p.weights_mv) * common[:, None] * (1.0 + sigma_unit / np.sqrt(2.0 ** np.arange(BITS))
                                                          * rng.standard_normal((draws, BITS)))
    half = p.half_mv * common * (1.0 + sigma_unit * rng.standard_normal(draws))
    slow_noise = p.extra["calibration_noise_mv"] * rng.standard_normal(draws)
    decision_noise = p.comparator_noise_mv * rng.standard_normal((draws, BITS))
    reset_bits = np.array([(RESET_CODE >> k) & 1 for k in range(BITS)])

    def offset(codes):
        bits = (codes[:, None] >> np.arange(BITS)) & 1
        return pretrim + np.sum((bits - reset_bits) * weights, axis=1)

    codes = np.zeros(draws, dtype=int)
    for n, k in enumerate(range(BITS - 1, -1, -1)):
        trial = codes | (1 << k)
        residue = offset(trial) + p.reset_shift_mv + half + slow_noise + decision_noise[:, n]
        over = p.polarity * (residue - p.threshold_mv) > 0.0
        codes = np.where(over, codes, trial)
    return offset(codes)


def summary(offsets, limit_mv=LIMIT_MV):
    offsets = np.asarray(offsets)
    return {
        "outside_pct": 100.0 * float(np.mean(np.abs(offsets) > limit_mv)),
        "mean_mv": float(np.mean(offsets)),
        "sigma_mv": float(np.std(offsets)),
        "least_mv": float(np.min(offsets)),
        "greatest_mv": float(np.max(offsets)),
    }
