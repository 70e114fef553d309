import numpy as np
import pytest

from kusxo import impedance, rawfile

MODULE = "kusxo.impedance"


def rc(f):
    return 1 / (1 / 1e3 + 2j * np.pi * f * 1.5915494e-12)


def negative(f):
    return 1 / (1 / 1e3 - 5e-3 + 2j * np.pi * f * 6.3661977e-12)


@pytest.fixture(scope="module")
def rc_raw(simulate):
    folder = simulate("rc_network")
    return folder / "rc.raw", folder / "rc_ascii.raw"


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_rc_sweep(rc_raw, which):
    frequency, z = impedance.impedance(rawfile.read(rc_raw[which]), "v(p)", "v(m)")
    np.testing.assert_allclose(z, rc(frequency), rtol=1e-6)


@pytest.mark.parametrize("f0", [1e6, 33.4e6, 100e6, 271.3e6, 10e9])
def test_rc_interpolated(rc_raw, f0):
    frequency, z = impedance.impedance(rawfile.read(rc_raw[0]), "v(p)", "v(m)")
    assert abs(impedance.at(frequency, z, f0) - rc(f0)) < 0.01 * abs(rc(f0))


def test_rc_cli(rc_raw, cli):
    code, figures, _ = cli(MODULE, "--raw", rc_raw[0], "--plus", "v(p)", "--minus", "v(m)",
                           "--at", 100e6, "--name", "re_100", "--at", 33.4e6, "--name", "re_33")
    assert code == 0
    assert [name for name, _ in figures] == ["re_100", "re_33"]
    assert figures[0][1] == pytest.approx(500, rel=1e-3)
    assert figures[1][1] == pytest.approx(rc(33.4e6).real, rel=1e-2)


@pytest.mark.parametrize("options, value", [
    (["--plus", "v(m)", "--minus", "v(p)"], -500),
    (["--plus", "v(p)", "--minus", "0"], 300),
    (["--plus", "v(p)", "--minus", "v(m)", "--current", 2], 250),
])
def test_rc_options(rc_raw, cli, options, value):
    code, figures, _ = cli(MODULE, "--raw", rc_raw[1], *options, "--at", 100e6, "--name", "re")
    assert code == 0 and figures == [("re", pytest.approx(value, rel=1e-3))]


def test_negative_resistance(simulate, cli):
    raw = simulate("negative_resistance") / "negative.raw"
    code, figures, _ = cli(MODULE, "--raw", raw, "--plus", "v(p)", "--minus", "v(m)",
                           "--at", 100e6, "--name", "margin", "--r1", 25,
                           "--at", 33.4e6, "--name", "r_fund_ohm")
    assert code == 0
    assert negative(100e6).real == pytest.approx(-125)
    assert figures == [
        ("margin", pytest.approx(5.0, rel=1e-2)),
        ("r_fund_ohm", pytest.approx(negative(33.4e6).real, rel=1e-2)),
    ]


def test_default_raw_from_signoff_dir(rc_raw, cli, tmp_path):
    (tmp_path / "run.raw").write_bytes(rc_raw[0].read_bytes())
    code, figures, _ = cli(MODULE, "--plus", "v(p)", "--minus", "v(m)", "--at", 100e6,
                           "--name", "re", env=dict(SIGNOFF_DIR=str(tmp_path)))
    assert code == 0 and figures == [("re", pytest.approx(500, rel=1e-3))]
    code, figures, error = cli(MODULE, "--plus", "v(p)", "--minus", "v(m)", "--at", 100e6,
                               "--name", "re", env=dict(SIGNOFF_DIR=""))
    assert code != 0 and not figures and "SIGNOFF_DIR is not set" in error


@pytest.mark.parametrize("content, problem", [
    (None, "cannot read"),
    (b"", "empty file"),
    (b"Title: x\nPlotname: AC Analysis\nFlags: complex\n", "header ends before its values"),
    (b"\x00\x13garbage\n" * 10, "not an ngspice raw file"),
])
def test_bad_file(cli, tmp_path, content, problem):
    raw = tmp_path / "run.raw"
    if content is not None:
        raw.write_bytes(content)
    code, figures, error = cli(MODULE, "--raw", raw, "--plus", "v(p)", "--minus", "v(m)",
                               "--at", 100e6, "--name", "re")
    assert code != 0 and not figures
    assert str(raw) in error and problem in error


@pytest.mark.parametrize("options, problem", [
    (["--plus", "v(x)", "--minus", "v(m)", "--at", 100e6, "--name", "re"], "no vector 'v(x)'"),
    (["--plus", "v(p)", "--minus", "v(m)", "--at", 20e9, "--name", "re"], "outside the sweep"),
    (["--plus", "v(p)", "--minus", "v(m)", "--at", 100e6, "--name", "re", "--plot", "Operating Point"],
     "not an AC"),
    (["--plus", "v(p)", "--minus", "v(m)", "--at", 100e6, "--name", "re", "--current", 0], "must not be zero"),
    (["--plus", "v(p)", "--minus", "v(m)", "--name", "re", "--at", 100e6], "must follow an --at"),
    (["--plus", "v(p)", "--minus", "v(m)", "--at", 100e6, "--at", 30e6, "--name", "re"], "has no --name"),
    (["--plus", "v(p)", "--minus", "v(m)", "--at", 100e6, "--name", "a", "--name", "b"], "two --name"),
])
def test_bad_request(rc_raw, cli, options, problem):
    code, figures, error = cli(MODULE, "--raw", rc_raw[0], *options)
    assert code != 0 and not figures and problem in error
