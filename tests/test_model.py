import math
import subprocess
import sys

import numpy as np
import pytest

from kusxo import loopgain, model
from kusxo.model import ModelError

FREQUENCY = np.logspace(0, 8, 1601)


# Resonator envelope

def test_envelope_pole_of_a_linear_arm():
    # A series RLC whose net resistance is R decays at R/(2L), which is the real part of its poles
    l1, c1, net = 2.1e-3, 1.2e-15, 7.0
    poles = np.roots([l1, net, 1 / c1])
    assert poles.real[0] == pytest.approx(-net / (2 * l1), rel=1e-6)
    # The envelope pole of a held arm uses the slope I dR/dI in place of R
    assert model.envelope_pole(2e-3, net / 2e-3, l1) == pytest.approx(net / (2 * l1), rel=1e-12)


def test_envelope_pole_of_a_hard_limiter():
    # R(I) = -m R1 I0 / I has I dR/dI = m R1 at I0
    margin, r1, l1, i0 = 4.0, 18.3, 2.1e-3, 2e-3
    slope = margin * r1 * i0 / i0 ** 2
    assert model.envelope_pole(i0, slope, l1) == pytest.approx(margin * r1 / (2 * l1))


def test_growth_rate_and_startup_time():
    poles = np.roots([2.1e-3, -(3 - 1) * 18.3, 1 / 1.2e-15])
    assert model.growth_rate(3, 18.3, 2.1e-3) == pytest.approx(poles.real[0], rel=1e-6)
    noise = math.sqrt(model.BOLTZMANN * 300.15 / 2.1e-3)
    expected = math.log(2e-3 / noise) / model.growth_rate(3, 18.3, 2.1e-3)
    assert model.startup_time(3, 18.3, 2.1e-3, 2e-3, 27) == pytest.approx(expected)
    with pytest.raises(ModelError):
        model.startup_time(0.9, 18.3, 2.1e-3, 2e-3, 27)


def test_envelope_response_sign_and_pole():
    s = 2j * np.pi * np.array([1e-3, 1e9])
    response = model.envelope_response(s, 2e-3, 1e4, 2e6, 2.1e-3)
    # more throttle makes the resistance less negative, so the amplitude falls
    assert response[0].real == pytest.approx(-2e6 / 1e4, rel=1e-6)
    assert abs(response[1]) < 1e-3 * abs(response[0])


# Frequency against the load

def test_pulling_matches_the_series_resonance_formula():
    c1, capacitance = 1.2e-15, 10e-12
    exact = (math.sqrt(1 + c1 / capacitance) - 1) * 1e6
    assert model.pulling_ppm(c1, capacitance) == pytest.approx(exact, rel=1e-4)
    assert model.pulling_ppm(c1, capacitance) == pytest.approx(60, rel=1e-3)


def test_port_capacitance_from_reactance():
    frequency, capacitance = 100e6, 8e-12
    reactance = -1 / (2 * math.pi * frequency * capacitance)
    assert model.port_capacitance(frequency, reactance) == pytest.approx(capacitance)
    with pytest.raises(ModelError):
        model.port_capacitance(frequency, -reactance)


def test_reactance_at_the_crossing_of_minus_r1():
    k = np.arange(6)
    z = (-40 + 10 * k + 0.5 * k ** 2) + 1j * (-100 - 8 * k - k ** 3 / 10)
    crossing = (-10 + math.sqrt(100 + 4 * 0.5 * 25)) / (2 * 0.5)
    assert model.reactance_at(z, 15, "test") == pytest.approx(-100 - 8 * crossing - crossing ** 3 / 10)
    with pytest.raises(ModelError):
        model.reactance_at(z[:2], 15, "test")
    with pytest.raises(ModelError):
        model.reactance_at(z, 50, "test")
    with pytest.raises(ModelError):
        model.reactance_at(z[::-1], 15, "test")


# Envelope loop

def two_pole_loop(gain, pole, feedback=-1.0):
    s = 2j * np.pi * FREQUENCY
    gate = gain / (1 + s / (2 * np.pi * pole))
    mirror = 1 / (1 + s / (2 * np.pi * pole))
    return model.loop_gain(FREQUENCY, gate, np.ones_like(s), mirror, feedback, 0, 0)


def test_loop_with_a_known_phase_margin():
    # |T| = 1 where 1 + (f/p)^2 = 10, so f = 3 p and the margin is 180 - 2 atan 3
    margin, unity, low = loopgain.margins(FREQUENCY, two_pole_loop(10, 1e4))
    assert margin == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.2)
    assert unity == pytest.approx(3e4, rel=0.01)
    assert low == pytest.approx(20, abs=0.01)


def test_loop_in_positive_feedback_fails():
    with pytest.raises(loopgain.LoopGainError):
        loopgain.margins(FREQUENCY, two_pole_loop(10, 1e4, feedback=1.0))


def test_slow_path_adds_an_integrator_above_the_envelope_pole():
    s = 2j * np.pi * FREQUENCY
    envelope = model.envelope_response(s, 2e-3, 1e4, 2e6, 2.1e-3)
    gain = model.loop_gain(FREQUENCY, np.ones_like(s), np.ones_like(s), np.ones_like(s), 0, 1.0, envelope)
    pole = model.envelope_pole(2e-3, 1e4, 2.1e-3) / (2 * np.pi)
    low, high = np.searchsorted(FREQUENCY, [pole / 100, pole * 100])
    assert gain[low].real == pytest.approx(2e6 / 1e4, rel=1e-3)
    assert math.degrees(np.angle(gain[high])) == pytest.approx(-90, abs=1)


def test_step_of_a_one_pole_loop():
    # T = K/(1 + s/p) closes to K/(1+K) with the pole at p(1+K)
    gain, pole = 9.0, 1e4
    loop = gain / (1 + 1j * FREQUENCY / pole)
    times, step = model.closed_loop_step(FREQUENCY, loop, pole * (1 + gain))
    tau = 1 / (2 * np.pi * pole * (1 + gain))
    assert step[-1] == pytest.approx(gain / (1 + gain), rel=1e-3)
    assert np.interp(tau, times, step) == pytest.approx(0.9 * (1 - math.exp(-1)), rel=0.02)
    assert model.settling_time(times, step) == pytest.approx(math.log(50) * tau, rel=0.03)


def test_settling_needs_a_flat_tail():
    times = np.linspace(0, 1, 1000)
    with pytest.raises(ModelError):
        model.settling_time(times, times)


# Balance from the cut loop

def test_bilinear_fit_is_exact_on_its_grid():
    coefficients = model.bilinear([1, 2, 1, 2], [10, 10, 20, 20], [1, 3, 2, 9])
    for x, y, v in zip([1, 2, 1, 2], [10, 10, 20, 20], [1, 3, 2, 9]):
        assert model.evaluate(coefficients, x, y) == pytest.approx(v)


def test_balance_of_a_known_linear_plant():
    # R = -30 + 5000 I + 1e6 t, hold = 0.3 + 20 I - 1000 t, loop returns 2e-3 (hold - 0.3)
    x, y = [1e-3, 3e-3, 1e-3, 3e-3], [1e-6, 1e-6, 9e-6, 9e-6]
    resistance = model.bilinear(x, y, [-30 + 5000 * a + 1e6 * b for a, b in zip(x, y)])
    hold = model.bilinear(x, y, [0.3 + 20 * a - 1000 * b for a, b in zip(x, y)])
    amplitude, throttle = model.solve_balance(resistance, hold, lambda v: 2e-3 * (v - 0.3), 18.3,
                                              (2e-3, 5e-6))
    assert -30 + 5000 * amplitude + 1e6 * throttle == pytest.approx(-18.3)
    assert 2e-3 * (20 * amplitude - 1000 * throttle) == pytest.approx(throttle)


def test_amplitude_error_bracketed_and_not():
    error, transistors, bracketed = model.amplitude_error((1.0, 2.0), (-20, -10), 15, 1.6)
    assert bracketed and transistors == pytest.approx(1.5)
    assert error == pytest.approx(100 / 15)
    # the levels in the other order give the same balance
    assert model.amplitude_error((2.0, 1.0), (-10, -20), 15, 1.6)[:2] == pytest.approx((error, 1.5))
    error, _, bracketed = model.amplitude_error((1.0, 2.0), (-30, -20), 15, 1.6)
    assert not bracketed and error > 15
    with pytest.raises(ModelError):
        model.amplitude_error((1.0, 2.0), (-20, -20), 15, 1.6)


# Inputs

def test_missing_and_garbled_inputs_fail(tmp_path):
    bench = model.Bench(tmp_path, "", "", "tt", 27, 2.5)
    with pytest.raises(model.RawFileError):
        bench.read("gate.raw")
    (tmp_path / "gate.raw").write_text("Title: nothing\nPlotname: AC Analysis\n")
    with pytest.raises(model.RawFileError):
        bench.read("gate.raw")
    with pytest.raises(ModelError):
        model.port_sweep(bench, model.RANGES["a"], 40e-6, -25, (2.5,), -40, "port")


def test_command_without_signoff_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kusxo.model", "a"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=model.ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_loop_below_unity_has_no_crossover():
    loop = 0.5 / (1 + 1j * FREQUENCY / 1e4)
    notes = []
    margin, unity, low = model.margins(FREQUENCY, loop, notes.append, "test loop")
    assert (margin, unity) == (180.0, None) and low == pytest.approx(-6.02, abs=0.01)
    assert "no crossover" in notes[0]
    assert model.corner_frequency(FREQUENCY, loop) == pytest.approx(1e4, rel=0.02)
    # above unity the loop's own margin is used
    assert model.margins(FREQUENCY, two_pole_loop(10, 1e4), notes.append, "test")[0] < 40


def test_level_top_replaces_the_buffer_by_its_load():
    full, levels = model.open_top(), model.open_top(buffer=False)
    assert "XBUF" in full and "XMBUFLOAD" not in full
    assert "XBUF " not in levels and levels.count("XMBUFLOAD IBUF IBUF VDD VDD") == 1
    assert "THR_LOOP" in levels and "ICORE_OUT" in levels


def test_level_top_without_a_buffer_instance_fails(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (model.ROOT / "cells" / "kusxo.spice").read_text()
    (cells / "kusxo.spice").write_text(text.replace("XBUF ", "XOUT "))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "model_buffer_load.inc").write_text("* load\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(ModelError, match="0 buffer instances"):
        model.open_top(buffer=False)
