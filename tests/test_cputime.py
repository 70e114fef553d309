import pathlib

import pytest

from kusxo import cputime

SPEC = pathlib.Path(__file__).parent / "cases" / "cputime" / "spec"


def test_sums_each_bench():
    rows = cputime.bench_times(SPEC)
    assert rows["steady_b"] == (2, pytest.approx(66.25))
    assert rows["margin_a"] == (1, pytest.approx(2.0))


def test_log_without_time_fails(tmp_path):
    run = tmp_path / "spec" / "margin_b" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Total analysis time (seconds) = \n")
    with pytest.raises(ValueError, match="no analysis time"):
        cputime.bench_times(tmp_path / "spec")


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cputime.bench_times(tmp_path)
    with pytest.raises(OSError):
        cputime.bench_times(tmp_path / "none")


def test_command_bench_sums_its_decks(tmp_path):
    run = tmp_path / "spec" / "model_a" / "tt"
    (run / "noise").mkdir(parents=True)
    (run / "command.log").write_text("amp_ma = 2.1\n")
    (run / "levels_0.log").write_text("Total analysis time (seconds) = 10\n")
    (run / "noise" / "noise.log").write_text("Total analysis time (seconds) = 2.5\n")
    assert cputime.bench_times(tmp_path / "spec")["model_a"] == (1, pytest.approx(12.5))
    (run / "check.log").write_text("tran simulation(s) aborted\n")
    with pytest.raises(ValueError, match="check.log"):
        cputime.bench_times(tmp_path / "spec")


def test_run_folder_without_a_log_fails(tmp_path):
    run = tmp_path / "spec" / "model_b" / "tt"
    run.mkdir(parents=True)
    with pytest.raises(ValueError, match="no log"):
        cputime.bench_times(tmp_path / "spec")
    # a command that simulates nothing counts no time
    (run / "command.log").write_text("lu_tie_um = 7\n")
    assert cputime.bench_times(tmp_path / "spec")["model_b"] == (1, 0.0)
