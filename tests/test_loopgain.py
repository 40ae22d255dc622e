import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import loopgain

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tian"
FREQUENCY = np.logspace(1, 9, 161)  # 20 points per decade, as the loop bench sweeps


# PROBE DATA
# The loop outside the probe is a two-port with admittances y (currents into x and y).
# Voltage run: v(x) - v(y) = 1 and no net current into the network.
# Current run: v(x) = v(y) and a unit current into the network.
def probe_columns(y11, y12, y21, y22):
    total = y11 + y12 + y21 + y22
    vx_v = (y12 + y22) / total
    vy_v = vx_v - 1.0
    ip_v = y21 * vx_v + y22 * vy_v
    vx_i = 1.0 / total
    ip_i = (y21 + y22) * vx_i
    return {"v": (vx_v, vy_v, ip_v), "i": (vx_i, vx_i, ip_i)}


def write_probe(path, frequency, columns):
    header = ["frequency"]
    values = [frequency]
    for run in ("v", "i"):
        for stem, value in zip(("vx", "vy", "ip"), columns[run]):
            value = np.broadcast_to(value, frequency.shape)
            header += [f"{stem}_re_{run}", f"{stem}_im_{run}"]
            values += [value.real, value.imag]
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in np.column_stack(values)]
    path.write_text("\n".join(lines) + "\n")


def two_pole(gain, pole1, pole2):
    """Y parameters of a loop T = gain / ((1 + s/p1)(1 + s/p2)) with real loading on both sides.

    The forward transadmittance carries the first pole and the loading at the break the
    second, so the voltage or current ratio alone is far from T.
    """
    s = 2j * np.pi * FREQUENCY
    y_x = 2e-5 * (1 + s / (2 * np.pi * pole2))
    y_y = 3e-5 * (1 + s / (2 * np.pi * pole2))
    forward = gain * 5e-5 / (1 + s / (2 * np.pi * pole1))
    return y_x, 0.0, forward, y_y


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in w^2
    a, b = 1 / pole1**2, 1 / pole2**2
    u = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    crossing = np.sqrt(u)
    margin = 180.0 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    return crossing, margin


def run(directory, capsys):
    code = loopgain.main(["loopgain.py", str(directory)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


@pytest.fixture
def loops(tmp_path):
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, probe_columns(*two_pole(3000.0, 1e3, 4e6)))
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))
    return tmp_path


# TWO-POLE LOOPS
def test_two_pole_margins(loops, capsys):
    code, figures, err = run(loops, capsys)
    assert code == 0, err
    crossing, margin = two_pole_margin(3000.0, 1e3, 4e6)
    _, inner_margin = two_pole_margin(30.0, 1e6, 12e6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000.0), abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(crossing / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["pm_inner_deg"] == pytest.approx(inner_margin, abs=0.2)


def test_margins_are_far_apart():
    # Keeps the case able to tell the outer file from the inner one.
    assert abs(two_pole_margin(3000.0, 1e3, 4e6)[1] - two_pole_margin(30.0, 1e6, 12e6)[1]) > 10


def test_one_sided_ratio_would_miss(loops):
    y11, y12, y21, y22 = two_pole(3000.0, 1e3, 4e6)
    vx, vy, _ = probe_columns(y11, y12, y21, y22)["v"]
    truth = y21 / (y11 + y22)
    assert np.max(np.abs(-vy / vx / truth - 1)) > 0.5


def test_unstable_loop_gives_negative_margin(tmp_path, capsys):
    # Positive feedback: the sign of T is flipped.
    y11, y12, y21, y22 = two_pole(3000.0, 1e3, 4e6)
    flipped = -y21
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, probe_columns(y11, y12, flipped, y22))
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))
    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    _, margin = two_pole_margin(3000.0, 1e3, 4e6)
    assert figures["pm_deg"] == pytest.approx(margin - 180.0, abs=0.2)


def test_several_crossings(tmp_path, capsys):
    # A resonant bump lifts |T| through 0 dB a second time: the margin is the worst of the
    # three crossings and the bandwidth is the last downward one. The sweep is denser here
    # because the phase turns fast near the bump.
    frequency = np.logspace(1, 9, 1601)
    w0 = 2 * np.pi * 20e6

    def gain(f):
        s = 2j * np.pi * f
        bump = 1 + 8 * (s / (5 * w0)) / (1 + s / (5 * w0) + (s / w0) ** 2)
        return 300.0 / (1 + s / (2 * np.pi * 1e4)) * bump / (1 + s / (2 * np.pi * 200e6))

    ones = np.ones_like(frequency)
    write_probe(tmp_path / "tian_outer.txt", frequency, probe_columns(ones, 0.0, 2 * gain(frequency), ones))
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))

    fine = np.logspace(1, 9, 400001)
    above = np.abs(gain(fine)) >= 1
    edges = np.flatnonzero(above[1:] != above[:-1])
    assert len(edges) == 3
    phase = np.degrees(np.unwrap(np.angle(gain(fine))))
    margins = 180 - np.abs(phase[edges])

    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_deg"] == pytest.approx(margins.min(), abs=0.5)
    assert figures["ugb_mhz"] == pytest.approx(fine[edges[-1]] / 1e6, rel=0.005)


def test_leading_crossing(tmp_path, capsys):
    # The inner loop is a band-pass through Ca: |T| rises through 0 dB with about 80
    # degrees of lead and falls through it again with a lag. Each margin is the distance
    # from -180 degrees, so 80 degrees of phase lead gives 100 degrees, not -100.
    def gain(f):
        s = 2j * np.pi * f
        return (s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 5e5)) * (1 + s / (2 * np.pi * 2e7))) * 4.0

    ones = np.ones_like(FREQUENCY)
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, probe_columns(*two_pole(3000.0, 1e3, 4e6)))
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(ones, 0.0, 2 * gain(FREQUENCY), ones))

    fine = np.logspace(0, 10, 200001)
    above = np.abs(gain(fine)) >= 1
    edges = np.flatnonzero(above[1:] != above[:-1])
    assert len(edges) == 2
    phase = np.degrees(np.angle(gain(fine[edges])))
    assert phase[0] > 45 and phase[1] < -45
    expected = 180 - np.abs(phase)

    code, figures, err = run(tmp_path, capsys)
    assert code == 0, err
    assert figures["pm_inner_deg"] == pytest.approx(expected.min(), abs=0.5)
    assert figures["pm_inner_deg"] > 0


# NGSPICE PROBE DATA
def analytic_outer(frequency):
    s = 2j * np.pi * frequency
    return 30e-6 * 1e-3 / ((1 / 1e6 + s * 50e-12) * (1 / 100e3 + 1 / 20e3 + s * 6e-12))


def analytic_inner(frequency):
    s = 2j * np.pi * frequency
    return (100e-6 * 100e-6 * 1e-3
            / ((1 / 100e3 + s * 30e-12) * (1 / 20e3 + s * 0.2e-12) * (1 / 50e3 + 1 / 10e3 + s * 2.5e-12)))


@pytest.mark.parametrize("name, analytic", [("outer", analytic_outer), ("inner", analytic_inner)])
def test_ngspice_probe_matches_analytic_gain(name, analytic):
    data = loopgain.read_wrdata(CASES / f"tian_{name}.txt", loopgain.COLUMNS)
    gain = loopgain.loop_gain(data)
    assert np.max(np.abs(gain / analytic(data["frequency"]) - 1)) < 1e-3


def test_ngspice_probe_margins():
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "loopgain.py"), str(CASES)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(figures) == {"gain_db", "ugb_mhz", "pm_deg", "pm_inner_deg"}
    assert figures["gain_db"] == pytest.approx(53.975, abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(1.2512, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(51.973, abs=0.2)
    assert figures["pm_inner_deg"] == pytest.approx(40.216, abs=0.2)


# BAD INPUT
def failed(directory, capsys):
    code, figures, err = run(directory, capsys)
    assert code != 0
    assert figures == {}
    return err


def test_swapped_runs_fail(tmp_path, capsys):
    columns = probe_columns(*two_pole(3000.0, 1e3, 4e6))
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, {"v": columns["i"], "i": columns["v"]})
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))
    assert "swapped" in failed(tmp_path, capsys)


def test_reversed_probe_fails(tmp_path, capsys):
    columns = probe_columns(*two_pole(3000.0, 1e3, 4e6))
    vx, vy, ip = columns["v"]
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, {"v": (vy, vx, -ip), "i": columns["i"]})
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))
    assert "reversed" in failed(tmp_path, capsys)


def test_no_crossing_fails(tmp_path, capsys):
    write_probe(tmp_path / "tian_outer.txt", FREQUENCY, probe_columns(*two_pole(3000.0, 1e3, 4e6)))
    write_probe(tmp_path / "tian_inner.txt", FREQUENCY, probe_columns(*two_pole(0.5, 1e6, 12e6)))
    assert "never crosses 0 dB" in failed(tmp_path, capsys)


def test_missing_file_fails(loops, capsys):
    (loops / "tian_inner.txt").unlink()
    assert "tian_inner.txt: file not found" in failed(loops, capsys)


def test_empty_file_fails(loops, capsys):
    (loops / "tian_outer.txt").write_text("")
    assert "empty" in failed(loops, capsys)


def test_text_in_data_fails(loops, capsys):
    lines = (loops / "tian_outer.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    (loops / "tian_outer.txt").write_text("\n".join(lines) + "\n")
    assert "not numeric" in failed(loops, capsys)


def test_short_row_fails(loops, capsys):
    lines = (loops / "tian_outer.txt").read_text().splitlines()
    lines[7] = lines[7].rsplit(" ", 2)[0]
    (loops / "tian_outer.txt").write_text("\n".join(lines) + "\n")
    assert "fields" in failed(loops, capsys)


def test_missing_column_fails(loops, capsys):
    text = (loops / "tian_inner.txt").read_text().replace("ip_im_i", "ip_imag", 1)
    (loops / "tian_inner.txt").write_text(text)
    assert "ip_im_i" in failed(loops, capsys)


def test_no_argument_fails(capsys):
    assert loopgain.main(["loopgain.py"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "usage" in err


# LOAD GROUPS
def test_load_groups_take_the_worse_load_in_either_order(tmp_path, capsys):
    write_probe(tmp_path / "tian_outer_30p.txt", FREQUENCY, probe_columns(*two_pole(3000.0, 1e3, 4e6)))
    write_probe(tmp_path / "tian_inner_30p.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 12e6)))
    write_probe(tmp_path / "tian_outer_180p.txt", FREQUENCY, probe_columns(*two_pole(3000.0, 1e3, 1e6)))
    write_probe(tmp_path / "tian_inner_180p.txt", FREQUENCY, probe_columns(*two_pole(30.0, 1e6, 30e6)))
    worse = two_pole_margin(3000.0, 1e3, 1e6)[1]
    better = two_pole_margin(3000.0, 1e3, 4e6)[1]
    inner_worse = two_pole_margin(30.0, 1e6, 12e6)[1]
    assert better - worse > 10
    for groups in (["30p,180p"], ["180p,30p"]):
        code = loopgain.main(["loopgain.py", str(tmp_path), *groups])
        out, err = capsys.readouterr()
        assert code == 0, err
        figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
        name = groups[0].replace(",", "_")
        assert figures[f"pm_deg_{name}"] == pytest.approx(worse, abs=0.2)
        assert figures[f"pm_inner_deg_{name}"] == pytest.approx(inner_worse, abs=0.2)


def test_load_group_names_each_load(loops, capsys, tmp_path):
    for name in ("tian_outer", "tian_inner"):
        (loops / f"{name}_100p.txt").write_text((loops / f"{name}.txt").read_text())
    code = loopgain.main(["loopgain.py", str(loops), "100p"])
    out, err = capsys.readouterr()
    assert code == 0, err
    names = {line.split(" = ")[0] for line in out.splitlines()}
    assert names == {"gain_db_100p", "ugb_mhz_100p", "pm_deg_100p", "pm_inner_deg_100p"}


def test_missing_load_of_a_group_fails(loops, capsys):
    for name in ("tian_outer", "tian_inner"):
        (loops / f"{name}_30p.txt").write_text((loops / f"{name}.txt").read_text())
    assert loopgain.main(["loopgain.py", str(loops), "30p,180p"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "tian_outer_180p.txt" in err
