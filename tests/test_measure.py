import pathlib

import numpy as np
import pytest

from kusxo import measure, rawfile
from kusxo.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"

MODULE = "kusxo.measure"
FORMATS = ["waves.raw", "waves_ascii.raw"]

# waves.sp: rc settles 20 ns * ln(20) after its step, whose 0.1 ns ramp starts at 10 ns
SETTLE_NS = 20 * np.log(20) + 0.05


@pytest.fixture(scope="module")
def folder(simulate):
    return simulate("waves")


@pytest.fixture(scope="module")
def plot(folder):
    return rawfile.read(folder / "waves.raw")


def measure_cli(cli, raw, *args):
    return cli(MODULE, "--raw", raw, *args)


# Functions

def test_frequency(plot):
    t = plot.scale
    assert measure.frequency(t, plot["v(a)"]) == pytest.approx(100e6, rel=1e-9)
    assert measure.freq_error_ppm(t, plot["v(s1)"], 100e6) == pytest.approx(100, abs=0.01)
    assert measure.freq_error_ppm(t, plot["v(s1)"], 100.02e6) == pytest.approx(-99.99, abs=0.01)


def test_swing(plot):
    assert measure.swing(plot.scale, plot["v(s1)"]) == pytest.approx(0.8, abs=1e-3)
    assert measure.swing(plot.scale, plot["v(s2)"]) == pytest.approx(0.5, abs=1e-3)
    assert measure.swing(plot.scale, plot["v(a)"]) == pytest.approx(1.0, abs=1e-9)


def test_levels(plot):
    assert measure.levels(plot.scale, plot["v(s1)"]) == pytest.approx((1.0, 0.2), abs=1e-3)
    high, low = measure.levels(plot.scale, -plot["v(s2)"])
    assert (high, low) == pytest.approx((-0.25, -0.75), abs=1e-3)


def test_levels_cli(cli, folder):
    code, printed, error = measure_cli(cli, folder / "waves.raw", "levels", "--node", "v(s2)", "--name", "out")
    assert code == 0, error
    assert [name for name, _ in printed] == ["out_high", "out_low"]
    assert [value for _, value in printed] == pytest.approx([0.75, 0.25], abs=1e-3)


def test_duty(plot):
    t, a, half = plot.scale, plot["v(a)"], plot["v(half)"]
    assert measure.duty(t, a, half) == pytest.approx(30, abs=1e-6)
    assert measure.duty(t, half, a) == pytest.approx(70, abs=1e-6)
    assert measure.duty(t, a, 0.9 + 0 * a) == pytest.approx(100 * (2.9 + 0.02) / 10, abs=1e-6)


def test_pair_maximum(plot):
    big, small, below = ("v(s1)", "0"), ("v(s1)", "v(half)"), ("0", "v(s1)")
    vectors = {name: plot[name] for name in ("v(s1)", "v(half)", "0")}
    for pairs in ([big, small], [small, big]):
        value, pair = measure.pair_maximum(vectors, pairs)
        assert value == pytest.approx(1.0, abs=1e-4) and pair == big
    for pairs in ([below, small], [small, below]):
        value, pair = measure.pair_maximum(vectors, pairs)
        assert value == pytest.approx(0.5, abs=1e-4) and pair == small
        value, pair = measure.pair_maximum(vectors, pairs, absolute=True)
        assert value == pytest.approx(1.0, abs=1e-4) and pair == below


@pytest.mark.parametrize("node", ["v(rc)", "v(neg)"])
def test_settle(plot, node):
    t, v = plot.scale, plot[node]
    assert measure.settle(t, v, 10e-9) * 1e9 == pytest.approx(SETTLE_NS, rel=2e-3)
    assert measure.settle(t, v, 10e-9, final=np.sign(v[-1])) * 1e9 == pytest.approx(SETTLE_NS, rel=1e-3)
    assert measure.settle(t, v, 0.0) * 1e9 == pytest.approx(SETTLE_NS + 10, rel=2e-3)
    assert measure.settle(t, v, 10e-9, tol=0.1) * 1e9 == pytest.approx(20 * np.log(10) + 0.05, rel=2e-3)
    assert measure.settle(t, v, 150e-9) == 0


def test_mean(plot):
    t = plot.scale
    assert measure.mean(t, plot["v(a)"]) == pytest.approx(0.3, abs=1e-9)
    assert measure.mean(t, plot["i(vdd)"], -1e3) == pytest.approx(2.2, abs=1e-9)
    # ngspice crowds its points at the edges, which a plain average of the samples would weigh
    assert abs(np.mean(plot["v(a)"]) - 0.3) > 0.01


def test_window(plot):
    t = plot.scale
    span = measure.window(t, 100e-9, 150e-9)
    assert t[span][0] == pytest.approx(100e-9, abs=1e-15)
    assert 149.95e-9 < t[span][-1] <= 150e-9 < t[span.stop]
    with pytest.raises(MeasureError, match="holds 0 points"):
        measure.window(t, 300e-9)
    with pytest.raises(MeasureError, match="no whole cycle"):
        span = measure.window(t, 100e-9, 108e-9)
        measure.frequency(t[span], plot["v(s1)"][span])


# Command line, binary and ascii

@pytest.mark.parametrize("raw", FORMATS)
@pytest.mark.parametrize("args, figures", [
    (["freq", "--node", "v(s1)", "--nominal", 100e6, "--name", "ppm"], [100]),
    (["swing", "--node", "v(s1)", "--node", "v(s2)", "--name", "swing_v"], [0.8, 0.5]),
    (["swing", "--node", "v(s2)", "--node", "v(s1)", "--name", "swing_v"], [0.5, 0.8]),
    (["duty", "--plus", "v(a)", "--minus", "v(half)", "--name", "duty_pct"], [30]),
    (["duty", "--plus", "v(half)", "--minus", "v(a)", "--name", "duty_pct"], [70]),
    (["settle", "--node", "v(rc)", "--start", 10e-9, "--scale", 1e9, "--name", "settle_ns"], [SETTLE_NS]),
    (["mean", "--node", "i(vdd)", "--scale=-1e3", "--name", "idd_ma"], [2.2]),
    (["mean", "--node", "v(a)", "--name", "mean"], [0.3]),
    (["--from", 100e-9, "--to", 150e-9, "mean", "--node", "v(a)", "--name", "mean"], [0.3]),
    (["--from", 50e-9, "settle", "--node", "v(rc)", "--start", 50e-9, "--name", "late"], [0]),
])
def test_cli(cli, folder, raw, args, figures):
    code, printed, error = measure_cli(cli, folder / raw, *args)
    assert code == 0, error
    name = args[args.index("--name") + 1]
    assert printed == [(name, pytest.approx(value, rel=2e-3, abs=1e-3)) for value in figures]


@pytest.mark.parametrize("lines, options, figure, pair", [
    (["v(s1) 0", "v(s1) v(half)"], [], 1.0, "v(s1) 0"),
    (["# pairs", "v(s1) v(half)  # small", "", "v(s1) 0"], [], 1.0, "v(s1) 0"),
    (["0 v(s1)", "v(s1) v(half)"], [], 0.5, "v(s1) v(half)"),
    (["0 v(s1)", "v(s1) v(half)"], ["--abs"], 1.0, "0 v(s1)"),
    (["v(s1) v(half)", "0 v(s1)"], ["--abs"], 1.0, "0 v(s1)"),
])
def test_cli_pairmax(cli, folder, tmp_path, lines, options, figure, pair):
    pairs = tmp_path / "pairs.txt"
    pairs.write_text("\n".join(lines) + "\n")
    code, printed, error = measure_cli(cli, folder / "waves.raw", "pairmax", "--pairs", pairs,
                                       *options, "--name", "vce_max_v")
    assert code == 0, error
    assert printed == [("vce_max_v", pytest.approx(figure, abs=1e-4))]
    assert f"across {pair}" in error


# Failures

@pytest.mark.parametrize("args, problem", [
    (["freq", "--node", "v(nothere)", "--nominal", 1e8, "--name", "x"], "no vector 'v(nothere)'"),
    (["--from", 100e-9, "--to", 108e-9, "freq", "--node", "v(s1)", "--nominal", 1e8, "--name", "x"],
     "no whole cycle"),
    (["--from", 300e-9, "mean", "--node", "v(a)", "--name", "x"], "holds 0 points"),
    (["--from", 100e-9, "--to", 100e-9, "mean", "--node", "v(a)", "--name", "x"], "holds 1 points"),
    (["swing", "--node", "v(half)", "--name", "x"], "no whole cycle"),
    (["duty", "--plus", "v(a)", "--minus", "v(vdd)", "--name", "x"], "no whole cycle"),
    (["settle", "--node", "v(s1)", "--start", 10e-9, "--name", "x"], "still outside its band after 1.8e-07 s"),
    (["settle", "--node", "v(rc)", "--start", 10e-9, "--final", 0, "--name", "x"], "band is empty"),
    (["settle", "--node", "v(rc)", "--start", 1e-6, "--name", "x"], "outside the window"),
    (["--plot", "AC Analysis", "mean", "--node", "v(a)", "--name", "x"], "no plot"),
])
def test_cli_fails(cli, folder, args, problem):
    code, printed, error = measure_cli(cli, folder / "waves.raw", *args)
    assert code != 0 and not printed and problem in error


@pytest.mark.parametrize("lines, problem", [
    (["v(s1) v(nothere)"], "no vector 'v(nothere)'"),
    (["v(s1) v(half) v(a)"], "pairs.txt:1: expected two vector names"),
    (["# nothing"], "no node pairs"),
])
def test_cli_pairmax_fails(cli, folder, tmp_path, lines, problem):
    pairs = tmp_path / "pairs.txt"
    pairs.write_text("\n".join(lines) + "\n")
    code, printed, error = measure_cli(cli, folder / "waves.raw", "pairmax", "--pairs", pairs, "--name", "x")
    assert code != 0 and not printed and problem in error


def test_cli_missing_pairs_file(cli, folder, tmp_path):
    code, printed, error = measure_cli(cli, folder / "waves.raw", "pairmax", "--pairs",
                                       tmp_path / "nothere.txt", "--name", "x")
    assert code != 0 and not printed and "cannot read" in error


def test_cli_not_finite(cli, folder, tmp_path):
    # Point 10 of the ascii file carries v(a) on its second line
    lines = (folder / "waves_ascii.raw").read_text().splitlines(keepends=True)
    start = lines.index(next(line for line in lines if line.startswith(" 10\t")))
    lines[start + 1] = "\tnan\n"
    raw = tmp_path / "nan.raw"
    raw.write_text("".join(lines))
    code, printed, error = measure_cli(cli, raw, "mean", "--node", "v(a)", "--name", "x")
    assert code != 0 and not printed and "v(a) is not finite" in error
    code, printed, error = measure_cli(cli, raw, "mean", "--node", "v(s1)", "--name", "x")
    assert code == 0 and printed == [("x", pytest.approx(0.6, abs=0.01))]


@pytest.mark.parametrize("content, problem", [
    (None, "cannot read"),
    (b"", "empty file"),
    (b"Values:\n0 1 2\n", "not an ngspice raw file"),
])
def test_cli_bad_file(cli, tmp_path, content, problem):
    raw = tmp_path / "run.raw"
    if content is not None:
        raw.write_bytes(content)
    code, printed, error = measure_cli(cli, raw, "mean", "--node", "v(a)", "--name", "x")
    assert code != 0 and not printed and str(raw) in error and problem in error


def test_cli_truncated(cli, folder, tmp_path):
    data = (folder / "waves.raw").read_bytes()
    raw = tmp_path / "run.raw"
    raw.write_bytes(data[:-8])
    code, printed, error = measure_cli(cli, raw, "mean", "--node", "v(a)", "--name", "x")
    assert code != 0 and not printed and "truncated" in error


# Operating points

def test_pairmax_on_operating_point(cli, simulate):
    raw = simulate("divider_op") / "divider_op.raw"
    pairs = CASES / "divider_pairs.txt"
    code, printed, error = measure_cli(cli, raw, "pairmax", "--pairs", pairs, "--name", "stress")
    assert code == 0, error
    assert printed == [("stress", pytest.approx(1.0, abs=1e-6))]
    code, printed, error = measure_cli(cli, raw, "pairmax", "--abs", "--pairs", pairs, "--name", "stress")
    assert printed == [("stress", pytest.approx(2.0, abs=1e-6))]


def test_operating_point_refuses_waveform_measures(cli, simulate):
    raw = simulate("divider_op") / "divider_op.raw"
    code, printed, error = measure_cli(cli, raw, "mean", "--node", "v(b)", "--name", "x")
    assert code != 0 and printed == [] and "operating point" in error


# Harmonics

@pytest.fixture(scope="module")
def harmonic_plot(simulate):
    return rawfile.read(simulate("harmonics") / "harmonics.raw")


def test_harmonics_against_itself(harmonic_plot):
    t, h = harmonic_plot.scale, harmonic_plot["v(h)"]
    dc, h1, p1, h2, p2, h3, p3 = measure.harmonics(t, h, h)
    assert (dc, h1, h2, h3) == pytest.approx((0.7, 0.2, 0.05, 0.02), abs=1e-3)
    assert (p1, p2, p3) == pytest.approx((0, 30, -60), abs=1.0)


def test_harmonics_against_a_reference(harmonic_plot):
    t, h, r = harmonic_plot.scale, harmonic_plot["v(h)"], harmonic_plot["v(r)"]
    _, h1, p1, h2, p2, h3, p3 = measure.harmonics(t, h, r)
    assert (h1, h2, h3) == pytest.approx((0.2, 0.05, 0.02), abs=1e-3)
    assert (p1, p2, p3) == pytest.approx((-90, -150, 30), abs=1.0)
    _, r1, q1, *_ = measure.harmonics(t, r, h)
    assert (r1, q1) == pytest.approx((1.0, 90), abs=1e-2)


def test_harmonics_cli_names(cli, simulate):
    raw = simulate("harmonics") / "harmonics.raw"
    code, printed, error = measure_cli(cli, raw, "harmonics", "--node", "v(h)", "--ref", "v(h)", "--name", "xo")
    assert code == 0, error
    assert [name for name, _ in printed] == ["xo_dc", "xo_h1", "xo_p1", "xo_h2", "xo_p2", "xo_h3", "xo_p3"]
