import math
from pathlib import Path

import numpy as np

from meas import MeasurementError, read_printed, read_wrdata
from meas.loopgain import COLUMNS as TIAN_COLUMNS, loop_gain
from model.offset import BITS, ModelError, TrimParameters


# Noise bands of a calibration at 1 MHz. Noise above 1/(2 x 2 us) is averaged out within a
# decision, noise below 1/(30 us) stays for the whole search and acts as an offset.
DECISION_BAND_HZ = (1.0 / 30e-6, 1.0 / 4e-6)
CALIBRATION_BAND_HZ = (10.0, 1.0 / 30e-6)


def read_figures(path, names):
    try:
        return read_printed(path, names)
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def dc_gain_db(voltage_run, current_run):
    """Loop gain at the lowest frequency of a Tian probe's two runs, written one a file."""
    try:
        data = read_wrdata(voltage_run, [name for name in TIAN_COLUMNS if name.endswith("_v") or name == "frequency"])
        data.update(read_wrdata(current_run, [name for name in TIAN_COLUMNS if name.endswith("_i")]))
        gain = loop_gain(data, "DC loop gain")
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return float(20.0 * np.log10(abs(gain[0])))


def band_rms_mv(frequency, density, band):
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"noise sweep has fewer than two points in {low:.3g} Hz to {high:.3g} Hz")
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return 1e3 * math.sqrt(power)


def input_noise(path):
    """Density at 1 kHz (nV/rtHz) and the rms over the decision and calibration bands (mV)."""
    try:
        data = read_wrdata(path, ("frequency", "density"))
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    frequency, density = data["frequency"], data["density"]
    if frequency[0] > 10.0 * 1.01 or frequency[-1] < 1e6:
        raise ModelError(f"{path}: sweep runs {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, "
                         "10 Hz to 1 MHz at least needed")
    if np.any(density <= 0.0):
        raise ModelError(f"{path}: noise density is not positive at every frequency")
    at_1k = math.exp(np.interp(math.log(1e3), np.log(frequency), np.log(density)))
    return (1e9 * at_1k,
            band_rms_mv(frequency, density, DECISION_BAND_HZ),
            band_rms_mv(frequency, density, CALIBRATION_BAND_HZ))


# FIT
DAC_FIGURES = ("offset_32_mv", "offset_0_mv", "offset_1_mv", "offset_2_mv", "offset_4_mv",
               "offset_8_mv", "offset_16_mv", "reset_32_mv", "reset_32_half_mv", "vcm_cal_v")
THRESHOLD_FIGURES = ("residue_mv", "gm1_us", "decision_low", "decision_high", "threshold_mv")
PARTS_FIGURES = ("tail_ua", "replica_mv", "gm_pair_finger_us", "gm_load_us", "load_degeneration_kohm",
                 "unit_na", "gm_unit_us", "gm_mirror_us", "gm_delta_us", "delta_finger_na",
                 "fbs_ua", "gm_source_us", "gm_follow_us", "rc2_kohm", "rc2_head_ohm", "rc2_body_ohm",
                 "load_head_ohm", "load_body_ohm")


def fit(directory):
    """TrimParameters from the block benches' outputs in one run folder."""
    directory = Path(directory)
    dac = read_figures(directory / "dac.log", DAC_FIGURES)
    threshold = read_figures(directory / "threshold.log", THRESHOLD_FIGURES)
    parts = read_figures(directory / "parts.log", PARTS_FIGURES)

    # polarity from the ends of the bisection
    ends = (threshold["decision_low"], threshold["decision_high"])
    if ends == (0.0, 1.0):
        polarity = 1
    elif ends == (1.0, 0.0):
        polarity = -1
    else:
        raise ModelError(f"{directory / 'threshold.log'}: the comparator gives the same decision at "
                         "both ends of the bracket, so its threshold lies outside it")

    weights = [dac[f"offset_{1 << k}_mv"] - dac["offset_0_mv"] for k in range(BITS - 1)]
    weights.append(dac["offset_32_mv"] - dac["offset_0_mv"])
    noise_nv, decision_mv, calibration_mv = input_noise(directory / "input_noise.txt")

    return TrimParameters(
        pretrim_mv=dac["offset_32_mv"],
        weights_mv=tuple(weights),
        half_mv=dac["reset_32_half_mv"] - dac["reset_32_mv"],
        reset_shift_mv=dac["reset_32_mv"] - dac["offset_32_mv"],
        threshold_mv=threshold["threshold_mv"],
        polarity=polarity,
        comparator_noise_mv=decision_mv,
        gain_db=dc_gain_db(directory / "tian_dc_v.txt", directory / "tian_dc_i.txt"),
        noise_nv=noise_nv,
        extra={
            "calibration_noise_mv": calibration_mv,
            "vcm_cal_v": dac["vcm_cal_v"],
            "residue_check_mv": threshold["residue_mv"] - dac["reset_32_half_mv"],
            "gm1_us": abs(threshold["gm1_us"]),
            **parts,
        },
    )
