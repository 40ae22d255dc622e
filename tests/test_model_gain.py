import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.gain import (GAINS, RG_UNITS, SEGMENT_UNITS, GainParameters, draw_gain_errors, error_terms_pct,
                        gain_error_pct, kit_coefficients, ladder_gains, loop_gain, three_sigma_pct, unit_sigma,
                        with_spread_pct)
from model.offset import ModelError, worst

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LADDER_OHM = 128e3


def pga(gain, switch_ohm=0.0, open_loop_gain=math.inf, common_mode_error=0.0, tap_ratio=None):
    return GainParameters(gain=gain, tap_ratio=1.0 / gain if tap_ratio is None else tap_ratio,
                          ladder_ohm=LADDER_OHM, switch_ohm=switch_ohm, open_loop_gain=open_loop_gain,
                          common_mode_error=common_mode_error)


# KNOWN ANSWERS
@pytest.mark.parametrize("gain", GAINS)
def test_ideal_ladder_and_amplifier_give_no_error(gain):
    assert gain_error_pct(pga(gain)) == 0.0


@pytest.mark.parametrize("gain", GAINS)
def test_switch_adds_its_share_of_the_ladder(gain):
    # SW_TOP in series with the whole ladder raises every gain by Ron / Rtot
    assert gain_error_pct(pga(gain, switch_ohm=64.0)) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("gain", [1, 8, 64])
def test_finite_gain_lowers_the_gain_by_g_over_a0(gain):
    error = gain_error_pct(pga(gain, open_loop_gain=1e5))
    assert error == pytest.approx(-100.0 * gain / 1e5, rel=1e-3)
    assert -100.0 / loop_gain(pga(gain, open_loop_gain=1e5)) == pytest.approx(-100.0 * gain / 1e5, rel=1e-12)


def test_common_mode_error_moves_every_gain_alike():
    for gain in GAINS:
        assert gain_error_pct(pga(gain, common_mode_error=-1e-3)) == pytest.approx(0.1, rel=1e-9)


def test_tap_ratio_error_is_the_gain_error():
    assert gain_error_pct(pga(64, tap_ratio=1.0 / 63.0)) == pytest.approx(100.0 * (63.0 / 64.0 - 1.0), rel=1e-9)


def test_terms_add_up_to_the_error():
    p = pga(64, switch_ohm=60.0, open_loop_gain=1.5e5, common_mode_error=-8e-4, tap_ratio=1.0005 / 64)
    terms = error_terms_pct(p)
    assert terms["switch"] == pytest.approx(100.0 * 60.0 / LADDER_OHM)
    assert terms["common_mode"] == pytest.approx(0.08)
    assert terms["loop"] < 0.0 and terms["ladder"] < 0.0
    assert sum(terms.values()) == pytest.approx(gain_error_pct(p), abs=2e-4)


# GARBLED PARAMETERS
@pytest.mark.parametrize("change", [
    {"gain": 3},
    {"tap_ratio": math.nan},
    {"tap_ratio": 0.0},
    {"ladder_ohm": -1.0},
    {"switch_ohm": -5.0},
    {"open_loop_gain": 0.0},
    {"common_mode_error": math.nan},
    {"switch_ohm": "60"},
])
def test_garbled_parameter_fails(change):
    values = dict(gain=8, tap_ratio=0.125, ladder_ohm=LADDER_OHM, switch_ohm=60.0, open_loop_gain=1e5,
                  common_mode_error=0.0)
    values.update(change)
    with pytest.raises(ModelError):
        GainParameters(**values)


# LADDER AND UNIT MISMATCH
def test_topology_is_the_drawn_ladder():
    from spice.ladder_units import SEGMENTS, unit_lines
    assert SEGMENT_UNITS == tuple(count for _, _, count in SEGMENTS)
    assert unit_lines().count("xrg_") == RG_UNITS
    assert f"l={35:g}" in unit_lines().split()[-1]


def test_nominal_ladder_gives_the_nominal_gains():
    assert ladder_gains(np.ones(63), np.ones(4))[0] == pytest.approx(GAINS, rel=1e-12)


def test_doubled_top_segment_and_rg():
    units = np.ones(63)
    units[:32] = 2.0
    gains = ladder_gains(units, np.ones(4))[0]
    assert gains[1] == pytest.approx(3.0)       # 96 units over 32
    assert gains[0] == 1.0
    gains = ladder_gains(np.ones(63), 2.0 * np.ones(4))[0]
    assert gains[6] == pytest.approx(65.0 / 2.0)


def test_spread_against_the_hand_sum():
    sigma = 0.0016
    spread = three_sigma_pct(draw_gain_errors(sigma))
    assert spread[1] == 0.0
    # G = 64: 63 units over Rg, whose two series pairs in parallel have half a unit's sigma
    expected = 300.0 * sigma * 63.0 / 64.0 * math.sqrt(1.0 / 63.0 + 1.0 / 4.0)
    assert spread[64] == pytest.approx(expected, rel=0.03)
    assert three_sigma_pct(draw_gain_errors(2.0 * sigma))[64] == pytest.approx(2.0 * spread[64], rel=1e-3)


def test_draws_are_fixed_by_the_seed():
    assert np.array_equal(draw_gain_errors(0.0016, draws=100), draw_gain_errors(0.0016, draws=100))
    with pytest.raises(ModelError):
        draw_gain_errors(0.0016, draws=1)


def test_unit_sigma_from_head_and_body():
    # 2.06 %um over sqrt(5.73 x 35) on the body, 6.3 % over sqrt(5.73) on the head
    body = 1999.5 * 0.0206 / math.sqrt(5.73 * 35.0)
    head = 58.77 * 0.063 / math.sqrt(5.73)
    assert unit_sigma(58.77, 1999.5, (0.0206, 0.063)) == pytest.approx(math.hypot(body, head) / 2058.27, rel=1e-9)
    assert unit_sigma(58.77, 1999.5, (0.0206, 0.063)) == pytest.approx(0.0016, rel=0.01)
    with pytest.raises(ModelError):
        unit_sigma(0.0, 1999.5, (0.0206, 0.063))


@pytest.mark.skipif(not PDK_ROOT.is_dir(), reason="the kit is not on this machine")
def test_kit_coefficients_as_read():
    assert kit_coefficients(PDK_ROOT) == (0.0206, 0.063)


def test_kit_without_the_mismatch_term_fails(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    source = PDK_ROOT / "sky130A/libs.tech/combined/continuous"
    if source.is_dir():
        shutil.copy(source / "models_global.spice", folder)
        text = (source / "models_resistors.spice").read_text()
        (folder / "models_resistors.spice").write_text(text.replace("/sqrt(w*l*mult)", "/sqrt(l*mult)"))
    else:
        (folder / "models_global.spice").write_text("")
        (folder / "models_resistors.spice").write_text("")
    with pytest.raises(ModelError):
        kit_coefficients(tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        kit_coefficients(tmp_path)


# NOMINAL ERROR WITH THE MISMATCH SPREAD
def test_spread_adds_on_the_side_of_the_nominal_error():
    assert with_spread_pct(0.263, 0.266) == pytest.approx(0.529, abs=1e-12)
    assert with_spread_pct(-0.1, 0.2) == pytest.approx(-0.3, abs=1e-12)


def test_worst_sum_is_picked_in_either_order():
    sums = [with_spread_pct(0.2, 0.1), with_spread_pct(-0.25, 0.1)]
    assert worst(sums) == pytest.approx(-0.35)
    assert worst(sums[::-1]) == pytest.approx(-0.35)


@pytest.mark.parametrize("spread", [-0.1, math.nan])
def test_garbled_spread_fails(spread):
    with pytest.raises(ModelError, match="spread"):
        with_spread_pct(0.1, spread)


# BENCH OUTPUT
CASE = Path(__file__).resolve().parent / "cases/model_pga/tt_nominal"
ROOT = Path(__file__).resolve().parent.parent


def copy_case(tmp_path, name):
    run = tmp_path / name
    shutil.copytree(CASE, run)
    return run


def refit(run):
    return subprocess.run([sys.executable, str(ROOT / "model/pga_bench.py"), "--refit", str(run)], cwd=ROOT,
                          capture_output=True, text=True)


def test_bench_prints_the_recorded_agreement(tmp_path):
    expected = json.loads((CASE / "expected.json").read_text())
    result = refit(copy_case(tmp_path, "good"))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    for name in ("agreement_pp", "model_g64_pct", "sigma3_pct", "gain_3sigma_pct", "common_mode_g64_pct",
                 "switch_worst_ohm"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-5)
    assert figures["agreement_pp"] == max((figures[f"agreement_g{gain}_pp"] for gain in GAINS), key=abs)
    assert figures["gain_3sigma_pct"] == max((figures[f"gain_3sigma_g{gain}_pct"] for gain in GAINS), key=abs)
    for gain in GAINS:
        assert figures[f"gain_3sigma_g{gain}_pct"] == pytest.approx(
            figures[f"model_g{gain}_pct"] + math.copysign(figures[f"sigma3_g{gain}_pct"], figures[f"model_g{gain}_pct"]),
            rel=1e-5)


def test_bench_prints_no_figure_without_the_transistors(tmp_path):
    run = copy_case(tmp_path, "notransistors")
    (run / "pga_gain.log").unlink()
    result = refit(run)
    assert result.returncode != 0
    assert "pga_gain.log: bench output not found" in result.stderr
    assert result.stdout == ""


def test_bench_prints_no_figure_on_a_garbled_probe(tmp_path):
    run = copy_case(tmp_path, "probe")
    # the current-injection run written in place of the voltage-injection one
    text = (run / "tian_mid_i.txt").read_text().replace("_re_i", "_re_v").replace("_im_i", "_im_v")
    (run / "tian_mid_v.txt").write_text(text)
    result = refit(run)
    assert result.returncode != 0
    assert "voltage-injection run does not show" in result.stderr
    assert result.stdout == ""


def test_bench_prints_no_figure_when_out_leaves_the_switch_sweep(tmp_path):
    run = copy_case(tmp_path, "short")
    lines = (run / "sw_top.txt").read_text().splitlines()
    (run / "sw_top.txt").write_text("\n".join(lines[:60]) + "\n")
    result = refit(run)
    assert result.returncode != 0
    assert "outside the SW_TOP sweep" in result.stderr


def test_bench_prints_no_figure_on_a_missing_gain(tmp_path):
    run = copy_case(tmp_path, "nogain")
    text = (run / "pga_amp.log").read_text().replace("error_per_input_worst_g16", "error_per_input_worst_g17")
    (run / "pga_amp.log").write_text(text)
    result = refit(run)
    assert result.returncode != 0
    assert "no value for error_per_input_worst_g16" in result.stderr


def test_bench_prints_no_figure_on_a_missing_transistor_level(tmp_path):
    run = copy_case(tmp_path, "nolevel")
    text = (run / "pga_gain.log").read_text().replace("out_worst_g32_v", "out_worst_g33_v")
    (run / "pga_gain.log").write_text(text)
    result = refit(run)
    assert result.returncode != 0
    assert "no value for out_worst_g32_v" in result.stderr
    assert result.stdout == ""


def test_bench_prints_no_figure_when_the_loop_run_is_not_at_g64(tmp_path):
    run = copy_case(tmp_path, "floating")
    # OUT equal to INP, as with PGA_REF left floating
    lines = [line if not line.startswith("out_mid_g64_v") else "out_mid_g64_v = 0.368903"
             for line in (run / "pga_amp.log").read_text().splitlines()]
    (run / "pga_amp.log").write_text("\n".join(lines) + "\n")
    result = refit(run)
    assert result.returncode != 0
    assert "off the mid level" in result.stderr
