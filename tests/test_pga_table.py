from pathlib import Path

import pytest

from meas import pga_table

GAINS = (1, 2, 4, 8, 16, 32, 64)


@pytest.fixture
def spec(tmp_path):
    gain_run = tmp_path / "pga_gain" / "tt_3v3_27_ref_end_0.0"
    gain_run.mkdir(parents=True)
    gain_run.joinpath("run.log").write_text(
        "noise\n" + "".join(f"err_pct_g{gain} = {0.01 * gain}\n" for gain in GAINS) + "err_pct = 0.64\n")
    for code in range(1, 8):
        loop_run = tmp_path / "pga_loop" / f"tt_3v3_27_gain_code_{code}.0"
        loop_run.mkdir(parents=True)
        loop_run.joinpath("post.log").write_text(
            f"gain_db_100p = 90\npm_deg_100p = {60 + code}\npm_deg_30p_180p = {50 + code}\n"
            f"pm_inner_deg_30p_180p = {45 + code}\n")
        loop_run.joinpath("run.log").write_text(f"bandwidth_khz_100p = {3000 / 2 ** (code - 1)}\n")
    return tmp_path


def test_rows_follow_the_gain_codes(spec):
    rows = pga_table.read_table(spec)
    assert [row[0] for row in rows] == list(GAINS)
    assert rows[6] == (64, pytest.approx(0.64), 67.0, 57.0, 52.0, pytest.approx(3000 / 64))
    assert rows[0][2] == 61.0 and rows[0][5] == 3000.0


def test_code_ten_is_not_taken_for_code_one(spec):
    (spec / "pga_loop" / "tt_3v3_27_gain_code_10.0").mkdir()
    assert pga_table.read_table(spec)[0][2] == 61.0


def test_missing_gain_fails(spec):
    log = spec / "pga_gain" / "tt_3v3_27_ref_end_0.0" / "run.log"
    log.write_text(log.read_text().replace("err_pct_g16 = 0.16\n", ""))
    with pytest.raises(pga_table.MeasurementError, match="err_pct_g16"):
        pga_table.read_table(spec)


def test_missing_loop_run_fails(spec, capsys):
    for item in (spec / "pga_loop" / "tt_3v3_27_gain_code_4.0").iterdir():
        item.unlink()
    (spec / "pga_loop" / "tt_3v3_27_gain_code_4.0").rmdir()
    assert pga_table.main(["pga_table.py", str(spec)]) == 1
    assert "gain code 4" in capsys.readouterr().err


def test_garbled_margin_fails(spec):
    post = spec / "pga_loop" / "tt_3v3_27_gain_code_2.0" / "post.log"
    post.write_text(post.read_text().replace("pm_deg_100p = 62", "pm_deg_100p = nan"))
    with pytest.raises(pga_table.MeasurementError, match="not finite"):
        pga_table.read_table(spec)
