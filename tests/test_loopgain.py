import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from kusxo import loopgain
from kusxo.loopgain import LoopGainError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULE = "kusxo.loopgain"
PROBE = ["--sent", "v(xloop.n_cut)", "--returned", "v(xloop.n)", "--probe", "i(vprobe)"]


def two_pole(a0, f1, f2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/f1) (1 + jf/f2))."""
    a, b = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2
    unity = np.sqrt((-b + np.sqrt(b * b + 4 * a * (a0 ** 2 - 1))) / (2 * a))
    return unity, 180 - np.degrees(np.arctan(unity / f1) + np.arctan(unity / f2))


def run_command(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", MODULE, *map(str, args)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def cut_loop(folder, gb="2m"):
    """Run the two-pole case, cut on net n, in folder and return the command's result."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (CASES / "loopgain_two_pole.sp").read_text().replace("gb=2m", f"gb={gb}")
    (folder / "deck.sp").write_text(deck)
    (folder / "header.spice").write_text("* no models\n")
    return run_command("run", folder / "deck.sp", "--split", "two_pole", "Xamp", "n", "n_cut",
                       "--header", folder / "header.spice",
                       "--netlist", CASES / "loopgain_cells.spice", "--dir", folder)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    result = cut_loop(folder)
    assert result.returncode == 0, result.stderr
    return folder


def margins_cli(cli, folder, *extra):
    return cli(MODULE, "margins", "--voltage-raw", folder / "voltage.raw",
               "--current-raw", folder / "current.raw", *PROBE, *extra)


# Simulated loop: 40 dB, poles at 1 MHz and 100 MHz, 1 kOhm on each side of the cut

def test_two_pole_loop(loop, cli):
    code, figures, error = margins_cli(cli, loop)
    assert code == 0, error
    unity, margin = two_pole(100, 1e6, 100e6)
    values = dict(figures)
    assert list(values) == ["pm_deg", "unity_mhz", "gain_db"]
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["gain_db"] == pytest.approx(40, abs=0.01)


def test_cut_moves_one_terminal(loop):
    text = (loop / "split.spice").read_text()
    assert "Xamp n_cut a ref amp" in text
    assert text.count("Xamp n a ref amp") == 1


def test_positive_feedback_fails(tmp_path, cli):
    result = cut_loop(tmp_path, gb="-2m")
    assert result.returncode == 0, result.stderr
    code, figures, error = margins_cli(cli, tmp_path)
    assert code != 0 and not figures
    assert "not in negative feedback" in error


def test_vectors_swapped_fail(loop, cli):
    code, figures, error = cli(MODULE, "margins", "--voltage-raw", loop / "voltage.raw",
                           "--current-raw", loop / "current.raw", "--sent", "v(xloop.n)",
                           "--returned", "v(xloop.n_cut)", "--probe", "i(vprobe)")
    assert code != 0 and not figures and "never crosses" in error


# Margins of known loop gains

def sweep(points_per_decade=50):
    return np.logspace(3, 11, 8 * points_per_decade + 1)


@pytest.mark.parametrize("a0, f1, f2", [(100, 1e6, 100e6), (1000, 10e3, 3e6), (3, 1e6, 1e6)])
def test_two_pole_margins(a0, f1, f2):
    f = sweep()
    gain = a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    margin, unity, low = loopgain.margins(f, gain)
    expected_unity, expected_margin = two_pole(a0, f1, f2)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert low == pytest.approx(20 * np.log10(abs(gain[0])), abs=1e-9)


def test_negative_margin():
    f = sweep()
    margin, unity, _ = loopgain.margins(f, 100 / (1 + 1j * f / 1e6) ** 3)
    x = np.sqrt(100 ** (2 / 3) - 1)
    assert unity == pytest.approx(x * 1e6, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.1)
    assert margin < -50


def three_crossings(margins):
    """|T| falls through 1 at 1 MHz, rises at 10 MHz and falls at 100 MHz, phase 180 - margin there."""
    f = sweep()
    x = np.log10(f)
    decibels = np.interp(x, [3, 6, 7, 8, 11], [40, 0, 0, 0, -60])
    decibels = np.where((x > 6) & (x < 7), -10 * np.sin(np.pi * (x - 6)), decibels)
    decibels = np.where((x > 7) & (x < 8), 10 * np.sin(np.pi * (x - 7)), decibels)
    phase = np.interp(x, [3, 6, 7, 8, 11], [0] + [m - 180 for m in margins] + [-200])
    return f, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst", [((70, 60, 30), 30), ((30, 60, 70), 30), ((50, 20, 80), 20)])
def test_worst_crossing(margins, worst):
    margin, unity, _ = loopgain.margins(*three_crossings(margins))
    assert margin == pytest.approx(worst, abs=0.5)
    assert unity == pytest.approx(100e6, rel=1e-2)


def test_never_crosses():
    f = sweep()
    with pytest.raises(LoopGainError, match="never crosses 1"):
        loopgain.margins(f, 0.5 / (1 + 1j * f / 1e6))
    with pytest.raises(LoopGainError, match="sweep's end"):
        loopgain.margins(f, 100 / (1 + 1j * f / 1e12))


# Input that must fail

def test_missing_file(loop, cli, tmp_path):
    code, figures, error = cli(MODULE, "margins", "--voltage-raw", tmp_path / "none.raw",
                               "--current-raw", loop / "current.raw", *PROBE)
    assert code != 0 and not figures and "none.raw" in error


def test_garbled_file(loop, cli, tmp_path):
    data = (loop / "voltage.raw").read_bytes()
    (tmp_path / "voltage.raw").write_bytes(data[:len(data) // 2])
    code, figures, error = cli(MODULE, "margins", "--voltage-raw", tmp_path / "voltage.raw",
                               "--current-raw", loop / "current.raw", *PROBE)
    assert code != 0 and not figures and "truncated" in error


def test_missing_vector(loop, cli):
    code, figures, error = cli(MODULE, "margins", "--voltage-raw", loop / "voltage.raw",
                               "--current-raw", loop / "current.raw", "--sent", "v(xloop.m)",
                               "--returned", "v(xloop.n)", "--probe", "i(vprobe)")
    assert code != 0 and not figures and "v(xloop.m)" in error


def test_not_ac(simulate, loop, cli):
    waves = simulate("waves") / "waves.raw"
    code, figures, error = cli(MODULE, "margins", "--voltage-raw", waves,
                               "--current-raw", loop / "current.raw", *PROBE)
    assert code != 0 and not figures and "not an AC" in error


def test_default_paths_need_signoff_dir(cli):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", MODULE, "margins", *PROBE], capture_output=True,
                            text=True, env=dict(environment, PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Cut in the netlist

CELLS = (CASES / "loopgain_cells.spice").read_text()


@pytest.mark.parametrize("cell, device, net, problem", [
    ("missing", "Xamp", "n", "defined 0 times"),
    ("two_pole", "Xnone", "n", "0 instances"),
    ("two_pole", "Xamp", "b", "0 terminals"),
    ("two_pole", "Ra", "a", "not a subcircuit instance"),
])
def test_split_refuses(cell, device, net, problem):
    with pytest.raises(LoopGainError, match=problem):
        loopgain.split(CELLS, cell, device, net, "n_cut")


def test_split_two_terminals():
    text = CELLS.replace("Xamp n a ref amp\nRa a ref 100k", "Xamp n n ref amp\nRa a ref 100k")
    with pytest.raises(LoopGainError, match="2 terminals"):
        loopgain.split(text, "two_pole", "Xamp", "n", "n_cut")


def test_split_continuation_and_case():
    text = ".SUBCKT top a b\nXMP5 d SENSE s\n+ b sg13_hv_pmos w=1u\n+ l=1u\n.ENDS\n"
    assert loopgain.split(text, "top", "xmp5", "sense", "sense_gate").splitlines()[1] == \
        "XMP5 d sense_gate s b sg13_hv_pmos w=1u l=1u"


def test_run_needs_its_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", MODULE, "run", CASES / "loopgain_two_pole.sp",
         "--split", "two_pole", "Xamp", "n", "n_cut", "--header", tmp_path / "header.spice",
         "--dir", tmp_path],
        capture_output=True, text=True, env=dict(environment, PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr
