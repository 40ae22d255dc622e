import shutil
from pathlib import Path

import pytest

from meas import cost

CASES = Path(__file__).parent / "cases" / "cost"


@pytest.fixture
def run(tmp_path, monkeypatch):
    # A configuration names its included files from the project's root, as signoff does.
    monkeypatch.chdir(CASES.parents[2])
    shutil.copytree(CASES, tmp_path / "cost")
    return tmp_path / "cost" / "run"


def bench_line(text, group, bench):
    """The table line of one bench in the section of one group."""
    section = text.split(f"CPU by bench, {group}")[1].split("\n\n")[0]
    for line in section.splitlines():
        if line.split()[0] == bench:
            return line.split()
    raise AssertionError(f"no line for {bench}")


def set_analysis(log, seconds):
    lines = [f"Total analysis time (seconds) = {seconds}" if line.startswith("Total analysis") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def test_log_seconds_adds_parse_and_analysis(run):
    assert cost.log_seconds(run / "spec/whole/tt_3v3_27_gain_code_0.0/run.log") == pytest.approx(120.0)
    assert cost.log_seconds(run / "spec/loop/tt_3v3_27_cload_100p/run.log") == pytest.approx(10.0)


def test_sums_by_bench(run):
    text = cost.report(run)
    whole = bench_line(text, "spec check", "whole")
    assert whole[1:4] == ["2", "2", "360.0"]
    assert float(whole[6]) == pytest.approx(180.0)
    model = bench_line(text, "spec check", "model")
    assert model[1:4] == ["1", "2", "65.0"]
    assert bench_line(text, "spec check", "loop")[3] == "10.0"
    assert bench_line(text, "spec check", "logic")[2:4] == ["0", "-"]
    assert "spec check: 435 s" in text
    assert float(whole[5]) == pytest.approx(100 * 360 / 435, abs=0.05)


def test_faults_are_their_own_group(run):
    text = cost.report(run)
    assert bench_line(text, "faults/half_low/run", "whole")[1:4] == ["1", "1", "60.0"]
    assert "spec check: 435 s" in text


def test_benches_are_listed_dearest_first(run):
    text = cost.report(run)
    section = text.split("CPU by bench, spec check")[1].split("\n\n")[0].splitlines()[3:]
    assert [line.split()[0] for line in section] == ["whole", "model", "loop", "logic"]

    # Make loop the dearest and whole the cheapest, and the order follows.
    set_analysis(run / "spec/whole/tt_3v3_27_gain_code_0.0/run.log", 1.0)
    set_analysis(run / "spec/whole/tt_3v3_27_gain_code_0.0_sample_1/run.log", 1.0)
    set_analysis(run / "spec/loop/tt_3v3_27_cload_100p/run.log", 500.0)
    section = cost.report(run).split("CPU by bench, spec check")[1].split("\n\n")[0].splitlines()[3:]
    assert [line.split()[0] for line in section] == ["loop", "model", "whole", "logic"]


def test_rows_count_each_run_they_use(run):
    text = cost.report(run, CASES / "config.toml")
    rows = {line.split()[0]: line.split() for line in text.split("CPU by row")[1].splitlines()[3:] if line.strip()}
    assert rows["main_corners"][1:4] == ["whole", "1", "120.0"]
    assert rows["offset_cal"][1:4] == ["whole", "1", "240.0"]
    assert rows["cal_time"][1:4] == ["whole", "2", "360.0"]
    assert rows["gain_dc"][1:4] == ["loop", "1", "10.0"]
    assert rows["model_agreement"][1:4] == ["model", "1", "65.0"]


def test_missing_log_fails(run):
    (run / "spec/loop/tt_3v3_27_cload_100p/run.log").unlink()
    with pytest.raises(cost.CostError, match="no log"):
        cost.report(run)


def test_missing_deck_log_of_a_command_bench_fails(run):
    (run / "spec/model/tt_3v3_27/dac.log").unlink()
    with pytest.raises(cost.CostError, match="dac.log: no log"):
        cost.report(run)


def test_log_without_times_fails(run):
    log = run / "spec/whole/tt_3v3_27_gain_code_0.0/run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "analysis" not in line) + "\n")
    with pytest.raises(cost.CostError, match="Total analysis time"):
        cost.report(run)


def test_garbled_time_fails(run):
    log = run / "spec/whole/tt_3v3_27_gain_code_0.0/run.log"
    log.write_text(log.read_text().replace("= 117.0", "= 1l7.0"))
    with pytest.raises(cost.CostError, match="reads '1l7.0'"):
        cost.report(run)


def test_lost_deck_fails(run):
    (run / "spec/loop/tt_3v3_27_cload_100p/run.sp").unlink()
    with pytest.raises(cost.CostError, match="deck is missing"):
        cost.report(run)


def test_row_without_run_fails(run):
    shutil.rmtree(run / "spec/whole/tt_3v3_27_gain_code_0.0_sample_1")
    with pytest.raises(cost.CostError, match="no run folder"):
        cost.report(run, CASES / "config.toml")


def test_missing_folder_fails(tmp_path, capsys):
    assert cost.main([str(tmp_path / "nothing")]) == 1
    assert "no run folder" in capsys.readouterr().err
