import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.fit import fit, read_figures
from model.mismatch import draw_offsets, summary
from model.offset import (ModelError, TrimParameters, boundary_steps, calibrated_offset_mv, offset_mv,
                          search, step_mv, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
STEP = 0.5

# FBS and poly figures that refer nothing to the input: V1's current is referred by 1 TS
WITHOUT_FBS = {"gm1_us": 1e12, "fbs_ua": 1.0, "gm_source_us": 0.0, "gm_follow_us": 1.0, "rc2_kohm": 1.0,
               "rc2_head_ohm": 1.0, "rc2_body_ohm": 1.0, "load_head_ohm": 1.0, "load_body_ohm": 1.0}


def ideal(pretrim_mv, step=STEP, threshold_mv=0.0):
    """A DAC of exact binary weights whose offset rises with the code."""
    return TrimParameters(
        pretrim_mv=pretrim_mv,
        weights_mv=tuple(step * (1 << k) for k in range(6)),
        half_mv=-step / 2,
        reset_shift_mv=0.0,
        threshold_mv=threshold_mv,
    )


# KNOWN ANSWERS
# With the half-step unit the search rounds: a pre-trim offset of (n + 0.5) steps is the
# boundary between codes 32 - n and 31 - n.
@pytest.mark.parametrize("n", [-3, -1, 0, 1, 2])
def test_either_side_of_a_boundary(n):
    boundary = (n + 0.5) * STEP
    below, _ = search(ideal(boundary - 0.01 * STEP))
    above, _ = search(ideal(boundary + 0.01 * STEP))
    assert below == 32 - n
    assert above == 31 - n


def test_calibrated_offset_within_half_a_step():
    for pretrim in np.linspace(-15.0, 15.0, 301):
        assert abs(calibrated_offset_mv(ideal(pretrim))) <= STEP / 2 + 1e-9


def test_ends_of_the_span():
    assert search(ideal(-40.0))[0] == 63
    assert search(ideal(40.0))[0] == 0
    assert offset_mv(ideal(40.0), 0) == pytest.approx(40.0 - 32 * STEP)


def test_step_off_by_two_moves_the_code():
    pretrim = 2.6 * STEP
    assert search(ideal(pretrim))[0] == 29
    assert search(ideal(pretrim, step=2 * STEP))[0] != 29
    assert step_mv(ideal(pretrim, step=2 * STEP)) == pytest.approx(2 * STEP)


def test_threshold_shifts_the_boundary():
    # A threshold of +0.02 mV makes a residue of +0.01 mV read as not over-correcting.
    pretrim = 0.5 * STEP + 0.01
    assert search(ideal(pretrim))[0] == 31
    assert search(ideal(pretrim, threshold_mv=0.02))[0] == 32


def test_boundary_distance():
    assert boundary_steps(ideal(0.5 * STEP + 0.03 * STEP)) == pytest.approx(0.03, abs=1e-9)
    assert boundary_steps(ideal(0.0)) == pytest.approx(0.5, abs=1e-9)


# WORST OF UNEQUAL VALUES
def test_worst_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([0.2, -0.3, 0.1]) == -0.3
    assert worst([0.3, -0.1]) == 0.3
    assert worst([-0.1, 0.3]) == 0.3
    with pytest.raises(ModelError):
        worst([])


def test_boundary_picks_the_smallest_margin_in_either_order():
    # The same margins reached with the near trial first and last.
    near_first = ideal(0.5 * STEP + 0.04 * STEP)
    near_last = ideal(-0.5 * STEP - 0.04 * STEP)
    assert boundary_steps(near_first) == pytest.approx(0.04, abs=1e-9)
    assert boundary_steps(near_last) == pytest.approx(0.04, abs=1e-9)


# DISTRIBUTION
def test_draws_without_mismatch_round_like_the_search():
    p = TrimParameters(pretrim_mv=0.3, weights_mv=ideal(0.0).weights_mv, half_mv=-STEP / 2, reset_shift_mv=0.0,
                       threshold_mv=0.0, comparator_noise_mv=0.0,
                       extra={"gm_pair_finger_us": 1e9, "gm_load_us": 1.0, "load_degeneration_kohm": 0.0,
                              "gm_unit_us": 0.0, "unit_na": 1.0, "calibration_noise_mv": 0.0, "tail_ua": 10.0,
                              "gm_mirror_us": 0.0, "gm_delta_us": 0.0, "delta_finger_na": 400.0,
                              "replica_mv": 1e9, **WITHOUT_FBS})
    offsets = draw_offsets(p, draws=50)
    # the pair's own sigma is left in, so each draw must still land within half a step
    assert np.all(np.abs(offsets) <= STEP / 2 + 1e-9)
    assert summary(offsets)["outside_pct"] == 0.0
    assert summary([0.7, -0.1, 0.0, -0.65])["outside_pct"] == 50.0


# BENCH OUTPUT
def copy_case(tmp_path, name):
    run = tmp_path / name
    shutil.copytree(CASES / "tt_nominal", run)
    return run


def test_fit_of_a_recorded_run():
    record = json.loads((CASES / "tt_nominal/expected.json").read_text())
    p = fit(CASES / "tt_nominal")
    assert p.pretrim_mv == pytest.approx(record["pretrim_mv"], abs=1e-6)
    assert step_mv(p) == pytest.approx(record["step_mv"], rel=1e-6)
    assert search(p)[0] == record["predicted_code"]


def test_missing_output_fails(tmp_path):
    run = copy_case(tmp_path, "missing")
    (run / "threshold.log").unlink()
    with pytest.raises(ModelError, match="threshold.log: bench output not found"):
        fit(run)


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path, "cut")
    text = (run / "dac.log").read_text().replace("offset_8_mv", "offset_8_lost")
    (run / "dac.log").write_text(text)
    with pytest.raises(ModelError, match="no value for offset_8_mv"):
        fit(run)


def test_garbled_figure_fails(tmp_path):
    run = copy_case(tmp_path, "garbled")
    lines = [line if not line.startswith("threshold_mv") else "threshold_mv = 1.2.3"
             for line in (run / "threshold.log").read_text().splitlines()]
    (run / "threshold.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="is not a number"):
        fit(run)


def test_garbled_noise_file_fails(tmp_path):
    run = copy_case(tmp_path, "noise")
    (run / "input_noise.txt").write_text("frequency density\n10 nan\n100 1e-7\n")
    with pytest.raises(ModelError):
        fit(run)


def refit(run):
    return subprocess.run([sys.executable, str(ROOT / "model/bench.py"), "--refit", str(run)], cwd=ROOT,
                          capture_output=True, text=True)


def test_bench_prints_the_recorded_error(tmp_path):
    run = copy_case(tmp_path, "good")
    result = refit(run)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["predicted_code"]) == float(figures["simulated_code"]) == 35
    assert float(figures["error_mv"]) == pytest.approx(float(figures["predicted_mv"]) - 0.2055, abs=1e-6)
    assert len((run / "offset_draws.txt").read_text().splitlines()) == 10_001


def test_bench_prints_no_figure_on_a_garbled_run(tmp_path):
    run = copy_case(tmp_path, "bench")
    (run / "dac.log").write_text("offset_32_mv = oops\n")
    result = refit(run)
    assert result.returncode != 0
    assert "model:" in result.stderr and "is not a number" in result.stderr
    assert result.stdout == ""


def test_bench_prints_no_figure_without_the_whole_circuit(tmp_path):
    run = copy_case(tmp_path, "nowhole")
    (run / "whole.log").unlink()
    result = refit(run)
    assert result.returncode != 0
    assert "whole.log: bench output not found" in result.stderr
    assert result.stdout == ""


def test_read_figures_rejects_repeats(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("a = 1\na = 2\n")
    with pytest.raises(ModelError, match="printed twice"):
        read_figures(log, ("a",))


def test_pair_sigma_from_the_kit_coefficient():
    from model.mismatch import sigmas
    extra = {"gm_pair_finger_us": 10.0, "gm_load_us": 0.0, "load_degeneration_kohm": 15.0, "gm_unit_us": 0.2,
             "unit_na": 25.0, "tail_ua": 10.0, "gm_mirror_us": 0.0, "gm_delta_us": 0.0, "delta_finger_na": 400.0,
             "replica_mv": 33.0, "calibration_noise_mv": 0.0, **WITHOUT_FBS}
    p = TrimParameters(pretrim_mv=0.0, weights_mv=ideal(0.0).weights_mv, half_mv=-0.25, reset_shift_mv=0.0,
                       threshold_mv=0.0, extra=extra)
    pretrim, unit, common = sigmas(p)
    # 12 mV um over eight fingers of 20 x 2 um a side, two sides
    assert pretrim == pytest.approx(2 ** 0.5 * 12.0 / 320 ** 0.5, rel=1e-9)
    # gm/Id of 8 per volt on a 10 um2 unit
    assert unit == pytest.approx(0.008 * 12.0 / 10 ** 0.5, rel=1e-9)
    # replica pair over 33 mV and the sixteen references alone
    assert common == pytest.approx(((2 ** 0.5 * 12.0 / 320 ** 0.5 / 33.0) ** 2 + (0.008 * 12.0 / 160 ** 0.5) ** 2) ** 0.5, rel=1e-9)


def test_fbs_sigma_from_the_kit_coefficients():
    from model.mismatch import pretrim_terms, sigmas
    extra = {"gm_pair_finger_us": 10.0, "gm_load_us": 0.0, "load_degeneration_kohm": 15.0, "tail_ua": 10.0,
             "load_head_ohm": 200.0, "load_body_ohm": 14000.0,
             "gm1_us": 80.0, "fbs_ua": 32.0, "gm_source_us": 24.0, "gm_follow_us": 62.5, "rc2_kohm": 16.0,
             "rc2_head_ohm": 200.0, "rc2_body_ohm": 16000.0, "gm_unit_us": 0.2, "unit_na": 25.0,
             "gm_mirror_us": 0.0, "gm_delta_us": 0.0, "delta_finger_na": 400.0, "replica_mv": 33.0}
    p = TrimParameters(pretrim_mv=0.0, weights_mv=ideal(0.0).weights_mv, half_mv=-0.25, reset_shift_mv=0.0,
                       threshold_mv=0.0, extra=extra)
    terms = pretrim_terms(p)
    root2 = 2 ** 0.5
    # Mc1 against Mb1: 32 uA at gm/Id 9 per volt, 12 mV um over twelve fingers of 40 x 12 um, into 80 uS
    assert terms["fbs_source"] == pytest.approx(root2 * 32.0 * 9.0 * 12.0 / 5760 ** 0.5 / 80.0, rel=1e-9)
    # Ma against Mb2: 8.2 mV um over eight fingers of 24 x 2 um, into Rc2 plus 1 / (8 x 62.5 uS)
    assert terms["fbs_follower"] == pytest.approx(root2 * 1e3 * 8.2 / 384 ** 0.5 / 18.0 / 80.0, rel=1e-9)
    # Rc2 against its copy, W = 1.41 and L = 70
    rc2 = ((16000.0 * 0.0206 / (1.41 * 70.0) ** 0.5) ** 2 + (200.0 * 0.063 / 1.41 ** 0.5) ** 2) ** 0.5 / 16200.0
    assert terms["fbs_resistor"] == pytest.approx(root2 * 1e3 * rc2 * 32.0 * 16.0 / 18.0 / 80.0, rel=1e-9)
    assert terms["load"] == 0.0 and terms["load_resistors"] == 0.0
    assert sigmas(p)[0] == pytest.approx(sum(value ** 2 for value in terms.values()) ** 0.5, rel=1e-12)


def test_poly_coefficients_are_the_kit_s():
    from model.gain import kit_coefficients
    from model.mismatch import POLY_BODY, POLY_HEAD
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not pdk.is_dir():
        pytest.skip("the kit is not on this machine")
    assert kit_coefficients(pdk) == (POLY_BODY, POLY_HEAD)
