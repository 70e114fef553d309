import numpy as np
import pytest

from kusxo import rawfile
from kusxo.rawfile import RawFileError


@pytest.fixture(scope="module")
def waves(simulate):
    folder = simulate("waves")
    return rawfile.read(folder / "waves.raw"), rawfile.read(folder / "waves_ascii.raw")


def test_binary_and_ascii_agree(waves):
    binary, ascii = waves
    assert list(binary.vectors) == list(ascii.vectors)
    assert {"time", "v(a)", "v(s1)", "i(vdd)"} <= set(binary.vectors)
    for name in binary.vectors:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-20)


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_values_follow_the_sources(waves, which):
    plot = waves[which]
    t = plot.scale
    assert plot.name == "Transient Analysis" and not plot.is_complex
    assert t[0] == 0 and t[-1] == pytest.approx(200e-9)
    np.testing.assert_allclose(plot["v(s1)"], 0.6 + 0.4 * np.sin(2 * np.pi * 100.01e6 * t), atol=1e-9)
    np.testing.assert_allclose(plot["I(Vdd)"], -(2.5 - plot["v(a)"]) / 1e3, atol=1e-12)
    assert np.all(plot["0"] == 0)


def test_plots_by_name(simulate):
    path = simulate("rc_network") / "rc.raw"
    last = rawfile.read(path)
    assert last.name == "AC Analysis" and last.is_complex
    assert last.scale.dtype == float and last.scale[0] == pytest.approx(1e6)
    point = rawfile.read(path, "operating point")
    assert not point.is_complex and len(point.scale) == 1
    with pytest.raises(RawFileError, match="no plot 'Transient Analysis'"):
        rawfile.read(path, "Transient Analysis")


def test_missing_vector(waves):
    with pytest.raises(RawFileError, match=r"waves.raw: no vector 'v\(nothere\)'"):
        waves[0]["v(nothere)"]


def in_values(old, new):
    """Replace the first old after the Values line."""
    def edit(data):
        head, values = data.split(b"Values:", 1)
        return head + b"Values:" + values.replace(old, new, 1)
    return edit


def garble(source, target, edit):
    target.write_bytes(edit(source.read_bytes()))
    return target


@pytest.mark.parametrize("edit, problem", [
    (lambda data: b"", "empty file"),
    (lambda data: data[:len(data) // 2], "binary values truncated"),
    (lambda data: data[:120], "header ends before its values"),
    (lambda data: b"Hello\n" + data, "not an ngspice raw file"),
    (lambda data: data.replace(b"No. Points:", b"No. Pints:"), "missing header field"),
    (lambda data: data.replace(b"\t1\tv(a)", b"\t7\tv(a)"), "bad entry for variable 1"),
])
def test_broken_binary(simulate, tmp_path, edit, problem):
    path = garble(simulate("waves") / "waves.raw", tmp_path / "broken.raw", edit)
    with pytest.raises(RawFileError, match=problem) as error:
        rawfile.read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("edit, problem", [
    (lambda data: data[:-500], "ascii values truncated"),
    (in_values(b"e-", b"x-"), "garbled ascii values"),
    (in_values(b"\n 7\t", b"\n 8\t"), "garbled ascii values"),
])
def test_broken_ascii(simulate, tmp_path, edit, problem):
    path = garble(simulate("waves") / "waves_ascii.raw", tmp_path / "broken.raw", edit)
    with pytest.raises(RawFileError, match=problem):
        rawfile.read(path)


def test_broken_complex_ascii(simulate, tmp_path):
    path = garble(simulate("rc_network") / "rc_ascii.raw", tmp_path / "broken.raw",
                  in_values(b",", b";"))
    with pytest.raises(RawFileError, match="garbled ascii values"):
        rawfile.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="nothere.raw: cannot read"):
        rawfile.read(tmp_path / "nothere.raw")
