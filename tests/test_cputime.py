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
