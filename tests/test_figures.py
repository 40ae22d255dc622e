import shutil
from pathlib import Path

import pytest

from meas import figures

CASES = Path(__file__).parent / "cases" / "figures" / "spec"


@pytest.fixture
def spec(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    return tmp_path / "spec"


def test_known_values(spec):
    lines = figures.collect([spec], ["whole.offset_mv", "whole.done_error_mv", "range.icmr_low_v"])
    found = {(bench, point, name): value for bench, point, name, value in lines}
    assert found[("whole", "tt_3v3_27", "offset_mv")] == 0.2055
    assert found[("whole", "ss_2v7_m40", "offset_mv")] == 0.0257
    assert found[("whole", "ss_2v7_m40", "done_error_mv")] == -0.0121
    assert found[("range", "tt_3v3_27_vdd_2.7", "icmr_low_v")] == 0.175
    assert len(lines) == 5


def test_table_keeps_sign_and_order(spec, capsys):
    assert figures.main(["--spec", str(spec), "whole.done_error_mv"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[2] == "| whole | ss_2v7_m40 | done_error_mv | -0.0121 |"
    assert out[3] == "| whole | tt_3v3_27 | done_error_mv | 0.00096 |"


def test_meas_line_is_read_as_printed(spec):
    assert figures.printed(spec / "whole/tt_3v3_27/run.log", "t_done") == pytest.approx(44.004e-6)


def test_missing_figure_fails(spec):
    with pytest.raises(figures.FigureError, match="trim_code is not printed"):
        figures.collect([spec], ["range.trim_code"])


def test_missing_log_fails(spec):
    (spec / "whole/ss_2v7_m40/run.log").unlink()
    with pytest.raises(figures.FigureError, match="no log"):
        figures.collect([spec], ["whole.offset_mv"])


def test_garbled_value_fails(spec):
    log = spec / "whole/tt_3v3_27/run.log"
    log.write_text(log.read_text().replace("offset_mv = 0.2055", "offset_mv = failed"))
    with pytest.raises(figures.FigureError, match="reads 'failed'"):
        figures.collect([spec], ["whole.offset_mv"])


def test_bench_without_runs_fails(spec, capsys):
    assert figures.main(["--spec", str(spec), "powerup.done_us"]) == 1
    assert "no run" in capsys.readouterr().err
