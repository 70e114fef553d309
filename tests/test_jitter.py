import math
import pathlib

import numpy as np
import pytest

from kusxo import jitter, kit, rawfile
from kusxo.jitter import JitterError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 100e6
BOLTZMANN = 1.380649e-23


def write_noise_raw(path, frequency, amplitude):
    """An ascii raw file holding inoise_spectrum in A/sqrt(Hz), as ngspice writes it."""
    lines = ["Title: synthetic noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tcurrent-density", "Values:"]
    for k, (f, a) in enumerate(zip(frequency, amplitude)):
        lines += [f" {k}\t{float(f):.17g}", f"\t{float(a):.17g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def offsets_both_sides(offsets, f0=F0):
    """A rising frequency list with the given offsets below and above f0."""
    offsets = np.asarray(offsets, float)
    return np.concatenate((f0 - offsets[::-1], f0 + offsets))


# Known answers

def test_white_density():
    # 1e-22 A^2/Hz on both sides, 1 mA: sqrt(2e-22 * 19.988e6 / 1e-6) / (2 pi 100 MHz)
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 501)
    density = np.full_like(frequency, 1e-22)
    assert jitter.jitter(frequency, density, F0, 1e-3) * 1e12 == pytest.approx(0.1006282, rel=1e-6)


def test_estimate_squares_the_raw_amplitude(tmp_path):
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 501)
    raw = write_noise_raw(tmp_path / "noise.raw", frequency, np.full_like(frequency, 1e-11))
    assert jitter.estimate(raw, F0, 1e-3) * 1e12 == pytest.approx(0.1006282, rel=1e-6)
    assert jitter.estimate(tmp_path, F0, 1e-3) == jitter.estimate(raw, F0, 1e-3)


def test_flicker_shaped_density():
    # K / fm on both sides: 2 K ln(20e6 / 12e3) / I^2, exact on a grid of ten points a decade
    offsets = np.logspace(3, 7.5, 46)
    frequency = offsets_both_sides(offsets)
    density = 1e-18 / np.abs(frequency - F0)
    assert jitter.jitter(frequency, density, F0, 1e-3) * 1e12 == pytest.approx(0.00613050, rel=1e-5)


def test_both_sidebands_count():
    frequency = offsets_both_sides(np.concatenate(([12e3], np.linspace(1e5, 25e6, 250))))
    upper = np.where(frequency > F0, 1e-22, 0.0)
    both = np.full_like(frequency, 1e-22)
    half = jitter.phase_variance(frequency, upper, F0, 1e-3)
    assert half == pytest.approx(1e-22 * (20e6 - 12e3) / 1e-6, rel=1e-9)
    assert jitter.phase_variance(frequency, both, F0, 1e-3) == pytest.approx(2 * half, rel=1e-9)


def test_amplitude_and_carrier_scale():
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 501)
    density = np.full_like(frequency, 1e-22)
    base = jitter.jitter(frequency, density, F0, 1e-3)
    assert jitter.jitter(frequency, density, F0, 2e-3) == pytest.approx(base / 2, rel=1e-9)
    shifted = frequency + 100e6
    assert jitter.jitter(shifted, density, 2 * F0, 1e-3) == pytest.approx(base / 2, rel=1e-9)


# Band edges

def test_noise_outside_the_band_is_left_out():
    offsets = np.array([0, 5e3, 11e3, 12e3, 1e5, 1e6, 10e6, 20e6, 21e6, 30e6])
    frequency = np.unique(offsets_both_sides(offsets))
    offset = np.abs(frequency - F0)
    density = np.where((offset >= 12e3) & (offset <= 20e6), 1e-22, 1e-19)
    assert jitter.jitter(frequency, density, F0, 1e-3) * 1e12 == pytest.approx(0.1006282, rel=1e-6)


def test_edges_between_samples():
    offsets = np.logspace(3, 7.5, 10)
    frequency = offsets_both_sides(offsets)
    density = 1e-18 / np.abs(frequency - F0)
    variance = jitter.phase_variance(frequency, density, F0, 1e-3, band=(1.5e5, 1.5e6))
    assert variance == pytest.approx(2e-18 * math.log(10) / 1e-6, rel=1e-9)


def test_sweep_must_cover_the_band():
    frequency = np.linspace(F0 - 10e6, F0 + 25e6, 351)
    density = np.full_like(frequency, 1e-22)
    with pytest.raises(JitterError, match="short of the band"):
        jitter.jitter(frequency, density, F0, 1e-3)
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 10)
    density = np.full_like(frequency, 1e-22)
    with pytest.raises(JitterError, match="short of the band"):
        jitter.jitter(frequency, density, F0, 1e-3)
    with pytest.raises(JitterError, match="outside the sweep"):
        jitter.jitter(frequency, density, 2 * F0, 1e-3)
    with pytest.raises(JitterError, match="not a rising pair"):
        jitter.jitter(frequency, density, F0, 1e-3, band=(20e6, 12e3))
    with pytest.raises(JitterError, match="not positive"):
        jitter.jitter(frequency, density, F0, 0.0)


# The factor, by a sine plus white noise

def test_sine_plus_white_noise():
    # Sampled at 1 Hz: a unit cosine at 0.25 Hz plus white noise of one-sided density
    # 2 sigma^2. Its phase, taken from the analytic signal and kept to offsets
    # 0.01 to 0.1 Hz, has the variance that the formula gives.
    rng = np.random.default_rng(1)
    count, f0, sigma, band = 2 ** 18, 0.25, 0.01, (0.01, 0.1)
    t = np.arange(count)
    signal = np.cos(2 * np.pi * f0 * t) + rng.normal(0, sigma, count)

    spectrum = np.fft.fft(signal)
    frequency = np.fft.fftfreq(count)
    analytic = np.fft.ifft(np.where(frequency > 0, 2 * spectrum, 0))
    phase = np.angle(analytic * np.exp(-2j * np.pi * f0 * t))
    keep = (np.abs(frequency) >= band[0]) & (np.abs(frequency) <= band[1])
    measured = np.var(np.fft.ifft(np.fft.fft(phase) * keep).real)

    grid = np.linspace(0.1, 0.4, 301)
    expected = jitter.phase_variance(grid, np.full_like(grid, 2 * sigma ** 2), f0, 1.0, band)
    assert expected == pytest.approx(2 * 2 * sigma ** 2 * 0.09, rel=1e-9)
    assert measured == pytest.approx(expected, rel=0.05)


# Missing and garbled input

def test_missing_raw(tmp_path):
    with pytest.raises(JitterError, match="cannot read"):
        jitter.estimate(tmp_path / "nothere.raw", F0, 1e-3)
    with pytest.raises(JitterError, match="noise.raw: cannot read"):
        jitter.estimate(tmp_path, F0, 1e-3)


def test_garbled_raw(tmp_path, port):
    (tmp_path / "text.raw").write_text("Noise run\nfrequency 1e8\n")
    with pytest.raises(JitterError, match="not an ngspice raw file"):
        jitter.estimate(tmp_path / "text.raw", F0, 1e-3)
    data = (port / "noise.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(JitterError, match="truncated"):
        jitter.estimate(tmp_path / "short.raw", 1e6, 1e-3, band=(12e3, 400e3))


def test_raw_without_noise(simulate):
    with pytest.raises(JitterError, match="no vector 'inoise_spectrum'"):
        jitter.estimate(simulate("divider_op") / "divider_op.raw", F0, 1e-3)


@pytest.mark.parametrize("bad", [-1e-11, float("nan")], ids=["negative", "nan"])
def test_bad_density_values(tmp_path, bad):
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 51)
    amplitude = np.full_like(frequency, 1e-11)
    amplitude[20] = bad
    raw = write_noise_raw(tmp_path / "noise.raw", frequency, amplitude)
    with pytest.raises(JitterError, match="negative, zero or non-finite"):
        jitter.estimate(raw, F0, 1e-3)


# Command line

def test_cli_estimate(tmp_path, cli):
    frequency = np.linspace(F0 - 25e6, F0 + 25e6, 501)
    write_noise_raw(tmp_path / "noise.raw", frequency, np.full_like(frequency, 1e-11))
    code, figures, error = cli("kusxo.jitter", "estimate", "--f0", F0, "--current", 1e-3,
                                   env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, error
    assert [name for name, _ in figures] == ["jitter_ps"]
    assert figures[0][1] == pytest.approx(0.1006282, rel=1e-5)


def test_cli_estimate_fails_without_raw(tmp_path, cli):
    code, figures, error = cli("kusxo.jitter", "estimate", "--raw", tmp_path / "none.raw",
                                   "--current", 1e-3)
    assert code != 0 and not figures
    assert "cannot read" in error


# Simulated port: an ideal 2 kOhm beside an rppd and an rsil in series, 1 MHz carrier

@pytest.fixture(scope="module")
def port(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_port")
    jitter.run(kit.header("tt"), CASES / "noise_cells.spice", folder, CASES / "noise_port.sp")
    return folder


def test_port_noise_is_thermal(port):
    plot = rawfile.read(port / "noise.raw")
    # A passive port at 27 C gives inoise * onoise = 4kT
    product = plot["inoise_spectrum"] * plot["onoise_spectrum"]
    np.testing.assert_allclose(product, 4 * BOLTZMANN * 300.15, rtol=1e-3)

    resistance = plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0]
    expected = math.sqrt(2 * 4 * BOLTZMANN * 300.15 / resistance * (400e3 - 12e3)) / 1e-3 / (2 * math.pi * 1e6)
    assert jitter.estimate(port, 1e6, 1e-3, band=(12e3, 400e3)) == pytest.approx(expected, rel=1e-3)


def test_port_resistors_make_noise(port):
    log = (port / "noise.log").read_text()
    assert "Using SPARSE 1.3 as Direct Linear Solver" in log
    devices = jitter.contributions(log)
    assert set(devices) == {"n.xload.xrppd.nr1", "n.xload.xrsil.nr1", "rideal"}
    assert all(value > 0 for value in devices.values())
    assert (port / "contributions.txt").read_text().count("%") == 3


def test_klu_fails(tmp_path):
    deck = (CASES / "noise_port.sp").read_text().replace(".options sparse", ".options klu")
    (tmp_path / "deck.sp").write_text(deck)
    with pytest.raises(JitterError, match="ngspice failed"):
        jitter.run(kit.header("tt"), CASES / "noise_cells.spice", tmp_path / "run", tmp_path / "deck.sp")


def test_cli_run_needs_its_inputs(tmp_path, cli):
    code, figures, error = cli("kusxo.jitter", "run", "--dir", tmp_path,
                                   env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert code != 0 and not figures
    assert "SIGNOFF_HEADER" in error


# Device totals and the resistor check

LOG = """\
onoise_total = 1.0e-06
onoise_total_n.xdut.xr1.nr1 = 6.0e-07
onoise_total_n.xdut.xr1.nr1_body thermal noise = 6.0e-07
onoise_total_n.xdut.xr2.nr1 = 4.0e-07
onoise_total_q.xdut.xq1.qnpn13g2 = 6.9282e-07
onoise_total_q.xdut.xq1.qnpn13g2_ic = 6.9282e-07
onoise_total_rsup = 0.0e+00
onoise_total_rsup_thermal = 0.0e+00
inoise_total_rsup = 1.0e-12
"""

CELLS = """\
Xdut a b top
.subckt top a b
XR1 a m 0 rppd w=1u l=10u b=0
XR2 m b 0 rsil w=1u l=10u b=0
XQ1 a b 0 0 npn13G2 Nx=1
.ends top
"""


def test_device_totals():
    devices = jitter.contributions(LOG)
    assert devices == {"n.xdut.xr1.nr1": 6e-7, "n.xdut.xr2.nr1": 4e-7,
                       "q.xdut.xq1.qnpn13g2": 6.9282e-7, "rsup": 0.0}
    ranked = jitter.shares(devices)
    assert ranked[0] == ("q.xdut.xq1.qnpn13g2", pytest.approx(0.48, rel=1e-4))
    assert [device for device, _ in ranked[1:3]] == ["n.xdut.xr1.nr1", "n.xdut.xr2.nr1"]


def test_resistor_check():
    cells = jitter.subcircuits(CELLS)
    assert jitter.device_cell("n.xdut.xr1.nr1", cells) == "rppd"
    assert jitter.device_cell("q.xdut.xq1.qnpn13g2", cells) == "npn13g2"
    powers = jitter.check_resistors(jitter.contributions(LOG), cells)
    assert powers == {"rppd": pytest.approx(3.6e-13), "rsil": pytest.approx(1.6e-13)}

    silent = LOG.replace("onoise_total_n.xdut.xr2.nr1 = 4.0e-07", "onoise_total_n.xdut.xr2.nr1 = 0.0e+00")
    with pytest.raises(JitterError, match="rsil resistors make no noise"):
        jitter.check_resistors(jitter.contributions(silent), cells)
    absent = LOG.replace("onoise_total_n.xdut.xr1.nr1 = 6.0e-07\n", "")
    absent = absent.replace("onoise_total_n.xdut.xr1.nr1_body thermal noise = 6.0e-07\n", "")
    with pytest.raises(JitterError, match="no rppd resistor"):
        jitter.check_resistors(jitter.contributions(absent), cells)
    with pytest.raises(JitterError, match="no device noise totals"):
        jitter.contributions("onoise_total = 1e-6\n")
