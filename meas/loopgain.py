#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, print_figures, read_wrdata

COLUMNS = (
    "frequency",
    "vx_re_v", "vx_im_v", "vy_re_v", "vy_im_v", "ip_re_v", "ip_im_v",
    "vx_re_i", "vx_im_i", "vy_re_i", "vy_im_i", "ip_re_i", "ip_im_i",
)


def loop_gain(data, name="probe"):
    """Loop gain T from the two runs of a Tian probe (Vprobe x y, Iprobe 0 x).

    Both injections must have unit amplitude. ip is ngspice's i(Vprobe), which flows
    from x through the source to y.
    """
    def column(stem, run):
        return data[f"{stem}_re_{run}"] + 1j * data[f"{stem}_im_{run}"]

    vx_v, vy_v = column("vx", "v"), column("vy", "v")
    vx_i, vy_i, ip_i = column("vx", "i"), column("vy", "i"), column("ip", "i")

    # PROBE CHECKS
    # A reversed probe or swapped runs would otherwise give a plausible but wrong T.
    error = np.abs(vx_v - vy_v - 1.0)
    if np.any(error > 1e-3 + 1e-6 * (np.abs(vx_v) + np.abs(vy_v))):
        raise MeasurementError(f"{name}: voltage-injection run does not show v(x) - v(y) = 1 "
                               "(probe reversed, runs swapped or injection not 1)")
    error = np.abs(vx_i - vy_i)
    if np.any(error > 1e-6 * (np.abs(vx_i) + np.abs(vy_i)) + 1e-15):
        raise MeasurementError(f"{name}: current-injection run does not show v(x) = v(y) "
                               "(runs swapped?)")

    # DOUBLE INJECTION
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -vy_v / vx_v
        t_current = ip_i / (1.0 - ip_i)
        gain = (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError(f"{name}: loop gain is not finite at every frequency")
    return gain


def continuous_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency, where it lies in (-180, 180].

    A loop that starts in positive feedback (near 180 degrees) is counted as lagging by
    180 degrees, so its margins come out negative.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if phase[0] > 135.0:
        phase -= 360.0
    return phase


def crossings(frequency, gain):
    """Unity-gain crossings as (frequency, phase margin, downward), interpolated in log f.

    The margin at a crossing is its distance from -180 degrees in either direction, so a
    loop that crosses 0 dB upward with a phase lead (the inner loop, through Ca) gets
    180 minus that lead.
    """
    level = 20.0 * np.log10(np.abs(gain))
    log_f = np.log10(frequency)
    phase = continuous_phase(gain)
    found = []
    for i in range(len(frequency) - 1):
        above, below = level[i] >= 0.0, level[i + 1] >= 0.0
        if above == below:
            continue
        fraction = level[i] / (level[i] - level[i + 1])
        f_cross = 10.0 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        phase_cross = phase[i] + fraction * (phase[i + 1] - phase[i])
        found.append((f_cross, float(180.0 - abs(phase_cross)), above))
    return found


def margin(path, name):
    data = read_wrdata(path, COLUMNS)
    frequency = data["frequency"]
    gain = loop_gain(data, name)
    found = crossings(frequency, gain)
    if not found:
        raise MeasurementError(f"{name}: |T| never crosses 0 dB between "
                               f"{frequency[0]:.4g} Hz and {frequency[-1]:.4g} Hz")
    return frequency, gain, found


def measure(directory, load=None):
    """Figures of one load's pair of probe files (tian_outer.txt, or tian_outer_LOAD.txt)."""
    directory = Path(directory)
    suffix = f"_{load}" if load else ""
    figures, errors = {}, []

    try:
        frequency, gain, found = margin(directory / f"tian_outer{suffix}.txt", "outer loop")
        downward = [f for f, _, down in found if down]
        if not downward:
            raise MeasurementError("outer loop: |T| never falls through 0 dB")
        figures["gain_db"] = 20.0 * np.log10(np.abs(gain[0]))
        figures["ugb_mhz"] = downward[-1] / 1e6
        figures["pm_deg"] = min(pm for _, pm, _ in found)
    except MeasurementError as error:
        errors.append(str(error))

    try:
        _, _, found = margin(directory / f"tian_inner{suffix}.txt", "inner loop")
        figures["pm_inner_deg"] = min(pm for _, pm, _ in found)
    except MeasurementError as error:
        errors.append(str(error))

    if errors:
        raise MeasurementError("\n".join(errors))
    return figures


def measure_groups(directory, groups):
    """Each group of loads (such as "30p,180p") gives its worst figures, named with the loads.

    A deck that sweeps several loads in one run writes a pair of probe files for each.
    """
    figures = {}
    for group in groups:
        loads = [load for load in group.split(",") if load]
        if not loads:
            raise MeasurementError(f"empty load group '{group}'")
        each = [measure(directory, load) for load in loads]
        name = "_".join(loads)
        for key in each[0]:
            figures[f"{key}_{name}"] = min(figure[key] for figure in each)
    return figures


def main(argv):
    if len(argv) < 2:
        print("usage: loopgain.py DIR [LOADS ...] (reads DIR/tian_outer.txt and DIR/tian_inner.txt, "
              "or for each load group such as 30p,180p the files tian_outer_30p.txt and so on)", file=sys.stderr)
        return 2
    try:
        figures = measure_groups(argv[1], argv[2:]) if len(argv) > 2 else measure(argv[1])
    except MeasurementError as error:
        for line in str(error).splitlines():
            print(f"loopgain: {line}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
