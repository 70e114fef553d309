import pathlib

import numpy as np
import pytest

from kusxo import balance
from kusxo.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LEVELS = "0,1e-6,2e-6,3e-6"


@pytest.fixture(scope="module")
def raw(simulate):
    return simulate("balance_levels") / "balance_levels.raw"


def run(cli, raw, *extra, plus="v(p)", current="v(cur)", r1="15"):
    return cli(
        "kusxo.balance", "--raw", raw, "--plus", plus, "--minus", "0", "--current", current,
        "--levels", LEVELS, "--r1", r1, *extra,
    )


def test_level_figures_known_resistance():
    t = np.linspace(0, 1e-6, 100001)
    current = 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    resistance, amplitude = balance.level_figures(t, -18.3 * current, current)
    assert resistance == pytest.approx(-18.3, rel=1e-4)
    assert amplitude == pytest.approx(2e-3, rel=1e-4)
    resistance, _ = balance.level_figures(t, 18.3 * current, current)
    assert resistance == pytest.approx(18.3, rel=1e-4)


def test_crossing_in_both_orders():
    assert balance.crossing([1, 2, 3], [-40, -20, -10], 15) == (1, pytest.approx(0.5))
    assert balance.crossing([3, 2, 1], [-10, -20, -40], 15) == (0, pytest.approx(0.5))
    with pytest.raises(MeasureError, match="bracket"):
        balance.crossing([1, 2, 3], [-40, -30, -20], 15)


def test_balance_from_ngspice(cli, raw):
    code, printed, error = run(cli, raw, "--pairs", CASES / "balance_pairs.txt", "--mean", "thr_ua=v(thr)*1")
    assert code == 0, error
    figures = dict(printed)
    assert figures["balance_ma"] == pytest.approx(2.5, rel=2e-3)
    assert figures["vce_max_v"] == pytest.approx(1.25, abs=2e-3)
    assert figures["thr_ua"] == pytest.approx(30, abs=0.1)


def test_balance_with_falling_levels(cli, raw):
    code, printed, error = run(cli, raw, plus="v(pd)", current="v(down)")
    assert code == 0, error
    assert dict(printed)["balance_ma"] == pytest.approx(2.5, rel=2e-3)


def test_window_skips_the_settling(cli, raw):
    code, printed, error = run(cli, raw, "--window", "0.25e-6", plus="v(ps)")
    assert code == 0, error
    assert dict(printed)["balance_ma"] == pytest.approx(2.5, rel=2e-3)
    code, printed, error = run(cli, raw, plus="v(ps)")
    assert code != 0 and printed == [] and "bracket" in error


def test_window_must_fit_every_level(cli, raw):
    for window in ("1.5e-6", "0", "-1e-7"):
        code, printed, error = run(cli, raw, "--window", window)
        assert code != 0 and printed == [] and "window" in error


def test_no_balance_fails(cli, raw):
    code, printed, error = run(cli, raw, r1="50")
    assert code != 0 and printed == [] and "bracket" in error


def test_missing_vector_and_file_fail(cli, raw, tmp_path):
    code, printed, error = run(cli, raw, current="v(nothing)")
    assert code != 0 and printed == [] and "v(nothing)" in error
    code, printed, error = run(cli, tmp_path / "none.raw")
    assert code != 0 and printed == []
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nNo. Variables: x\n")
    code, printed, error = run(cli, garbled)
    assert code != 0 and printed == []
