import math
import re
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


def balance_with_reactance(reactance, amplitude=2e-3, throttle=40e-6):
    # constant fits: only the coefficient a of a + b x + c y + d x y is set
    fits = {key: np.array([0.0, 0.0, 0.0, 0.0]) for key in model.FITTED}
    fits["reactance"] = np.array([reactance, 0.0, 0.0, 0.0])
    return model.Balance(amplitude, throttle, fits)


def test_balance_pulling_from_its_reactance():
    spec = model.RANGES["a"]
    capacitance = 9.5e-12
    reactance = -1 / (2 * math.pi * spec.f0 * capacitance)
    assert balance_with_reactance(reactance).pulling(spec) == pytest.approx(spec.c1 / (2 * capacitance) * 1e6)


def figure_values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_pushing_and_spread_over_temperature():
    spec = model.RANGES["a"]
    # 0.38 ppm an ohm near 166 ohm, so 1 ohm more capacitive reads about 0.38 ppm higher
    corner = balance_with_reactance(-166.0)
    balances = {"corner": balance_with_reactance(-166.0),
                "low": balance_with_reactance(-165.5, 2.09e-3), "high": balance_with_reactance(-166.5, 2.15e-3),
                "cold": balance_with_reactance(-167.0), "hot": balance_with_reactance(-164.0)}
    values = figure_values(model.frequency_figures(spec, corner, balances))
    ppm = {name: balance.pulling(spec) for name, balance in balances.items()}
    assert values["pushing_ppm"] == pytest.approx(ppm["high"] - ppm["low"], rel=1e-5)
    assert values["pushing_ppm"] == pytest.approx(0.38, rel=0.02)
    assert values["pulling_temp_ppm"] == pytest.approx(ppm["cold"] - ppm["hot"], rel=1e-5)
    assert values["amp_high_ma"] == pytest.approx(2.15)
    # the supply ends swapped give the same pushing, and the corner's row takes part in the spread
    swapped = dict(balances, low=balances["high"], high=balances["low"])
    assert figure_values(model.frequency_figures(spec, corner, swapped))["pushing_ppm"] == pytest.approx(
        values["pushing_ppm"], rel=1e-5)
    colder = dict(balances, cold=balance_with_reactance(-165.0), corner=balance_with_reactance(-168.0))
    values = figure_values(model.frequency_figures(spec, corner, colder))
    assert values["pulling_temp_ppm"] == pytest.approx(
        model.RANGES["a"].c1 / 2 * 2 * math.pi * spec.f0 * 4.0 * 1e6, rel=1e-5)
    # the corner's own pulling comes from its grid, and the spread from its row
    assert values["pulling_ppm"] == pytest.approx(corner.pulling(spec))
    assert values["pulling_corner_ppm"] == pytest.approx(colder["corner"].pulling(spec))
    # without conditions only the corner's pulling is given
    assert list(figure_values(model.frequency_figures(spec, corner, {}))) == ["pulling_ppm"]


def test_condition_rewrites_supply_and_temperature(tmp_path):
    header = ".lib models tt\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n"
    netlist = (model.ROOT / "cells" / "kusxo_loop.spice").read_text()
    bench = model.Bench(tmp_path, header, netlist, "tt", 27, 2.5)
    other = bench.condition("cold", 2.75, -40)
    assert other.folder == tmp_path / "cold" and (other.folder / "open_levels.spice").exists()
    assert ".temp -40\n" in other.header and ".param vdd=2.75\n" in other.header
    assert ".param vddl=1.2" in other.header and ".temp 27" not in other.header
    assert (other.supply, other.temperature) == (2.75, -40)
    with pytest.raises(ModelError, match="0 .temp"):
        model.Bench(tmp_path, ".param vdd=2.5\n", netlist, "tt", 27, 2.5).condition("hot", 2.5, 125)


def test_conditions_at_the_corner_take_its_balance(monkeypatch, tmp_path):
    runs = []
    def find(bench, spec, center, pins, report, label="", startup=False, tolerance=1.5, ac=True, slopes=None,
             transfer=None):
        runs.append((bench.supply, bench.temperature, center, startup, pins, ac, slopes, transfer, tolerance))
        return balance_with_reactance(-160.0)
    # operating points 0.2 V higher at -40 C than at the corner (125 C); each
    # condition's first run starts from the corner's, at the row's throttle
    starts = []
    def small(bench, spec, throttle, hold, guess, name, **kwargs):
        starts.append((bench.operating, kwargs.get("ac", True), throttle))
        bench.operating = (1.00, 0.95) if bench.temperature < 0 else (0.82, 0.76)
        return ("transfer", bench.temperature, bench.supply)
    monkeypatch.setattr(model, "find_balance", find)
    monkeypatch.setattr(model, "small_run", small)
    header = ".temp 125\n.param vdd=2.25\n"
    netlist = (model.ROOT / "cells" / "kusxo_loop.spice").read_text()
    bench = model.Bench(tmp_path, header, netlist, "slow_hot", 125, 2.25)
    corner = balance_with_reactance(-165.0, 2.5e-3, 38e-6)
    corner.bench = bench
    bench.operating = (0.80, 0.75)
    corner.fits["xo"] = np.array([0.6, 0, 0, 0])
    corner.fits["xi"] = np.array([0.57, 0, 0, 0])
    balances = model.frequency_conditions(bench, model.RANGES["a"], corner, print)
    # the corner's own row stands for both ends that are the corner
    assert balances["low"] is balances["corner"] and balances["hot"] is balances["corner"]
    assert balances["corner"] is not corner
    assert sorted(run[:2] for run in runs) == [(2.25, -40), (2.25, 125), (2.75, 125)]
    # each grid is centred on the corner's balance moved to its condition
    centers = {run[:2]: run[2] for run in runs}
    spec = model.RANGES["a"]
    assert centers[(2.75, 125)] == pytest.approx(model.condition_center(spec, corner, 2.75, 125))
    assert centers[(2.25, -40)] == pytest.approx(model.condition_center(spec, corner, 2.25, -40))
    # the start-up margin and the AC runs are the corner's own, so no condition asks for them
    assert not any(run[3] or run[5] for run in runs)
    # each condition is one row, with the throttle slopes of the corner's grid,
    # and another row where its balance lies more than half a step off
    assert all(run[6] is corner.fits and run[8] == 0.5 for run in runs)
    # each row's first transfer is its own pins run's
    assert all(run[7] == ("transfer", run[1], run[0]) for run in runs)
    # the pins move with their operating point
    pins = {run[:2]: run[4] for run in runs}
    assert pins[(2.25, -40)] == pytest.approx((0.8, 0.77)) and pins[(2.75, 125)] == pytest.approx((0.62, 0.58))
    assert starts == [((0.80, 0.75), False, pytest.approx(centers[run[:2]][1])) for run in runs]


def test_row_fits_take_the_row_and_the_other_grids_throttle_slopes():
    # the other grid: v = 1 + 2 x + 3 y + 4 x y; the row at y0 = 0.5 reads
    # 10 + 5 x, whose own slope in x (5) differs from the grid's there (2 + 4 y0 = 4)
    slopes = {key: np.array([1.0, 2.0, 3.0, 4.0]) for key in model.FITTED}
    rows = [{key: 10 + 5 * x for key in model.FITTED} | {"amplitude": x} for x in (2.0, 1.0)]
    fits = model.row_fits(rows, 0.5, slopes)
    for x in (1.0, 1.7, 2.5):
        assert model.evaluate(fits["resistance"], x, 0.5) == pytest.approx(10 + 5 * x)
        # off the row, the value moves with the other grid's throttle slope 3 + 4 x
        assert model.evaluate(fits["reactance"], x, 0.8) == pytest.approx(10 + 5 * x + 0.3 * (3 + 4 * x))
    assert model.gradient(fits["hold"], 1.5, 0.5) == pytest.approx((5.0, 3 + 4 * 1.5))


def test_grid_with_slopes_runs_one_row_at_the_centre(monkeypatch, tmp_path):
    spec = model.RANGES["a"]
    calls = []
    def level_run(bench, spec, throttle, amplitudes, presets, index):
        calls.append(throttle)
        # the port resistance crosses -R1 at 2.1 mA
        return [{key: 0.3 for key in model.FITTED} | {"amplitude": a, "throttle": throttle,
                 "resistance": -spec.r1 + 10e3 * (a - 2.1e-3), "reactance": -165.0, "swing": 0.2, "core": 3e-4}
                for a in amplitudes]
    monkeypatch.setattr(model, "level_run", level_run)
    # the loop returns the row's throttle at any hold level
    monkeypatch.setattr(model, "small_run", lambda *args, **kwargs: lambda level: 41e-6)
    slopes = {key: np.array([0.0, 0.0, 0.0, 0.0]) for key in model.FITTED}
    slopes["resistance"] = np.array([0.0, 0.0, 1e6, 0.0])
    balance = model.grid_balance(None, spec, (2.0e-3, 41e-6), (0.7, 0.7), print, "", "", slopes=slopes)
    assert calls == [41e-6]
    assert balance.amplitude == pytest.approx(2.1e-3) and balance.throttle == pytest.approx(41e-6)


def test_condition_center_moves_the_corner_balance():
    spec = model.RANGES["a"]
    bench = model.Bench(".", "", "", "tt", 27, 2.5)
    corner = balance_with_reactance(-165.0, 2.0e-3, 40e-6)
    corner.bench = bench
    # the corner itself stays put
    assert model.condition_center(spec, corner, 2.5, 27) == pytest.approx((2.0e-3, 40e-6))
    per_volt, per_kelvin, throttle_per_volt, throttle_per_kelvin = spec.condition_moves
    # supply alone: up with the supply, in both the current and the throttle
    amplitude, throttle = model.condition_center(spec, corner, 2.75, 27)
    assert amplitude == pytest.approx(2.0e-3 * math.exp(0.25 * per_volt))
    assert throttle == pytest.approx(40e-6 + 0.25 * throttle_per_volt)
    # temperature alone: more current and less throttle when hot, the other way round when cold
    hot, cold = model.condition_center(spec, corner, 2.5, 125), model.condition_center(spec, corner, 2.5, -40)
    assert hot[0] == pytest.approx(2.0e-3 * math.exp(98 * per_kelvin)) and hot[1] < 40e-6
    assert cold[0] == pytest.approx(2.0e-3 * math.exp(-67 * per_kelvin)) and cold[1] > 40e-6
    # the range's moves: a few percent a volt, about 13% and 2.4 uA from -40 to 125 C
    assert 0.03 < per_volt < 0.08 and math.exp(165 * per_kelvin) == pytest.approx(1.133, abs=0.01)
    assert 165 * throttle_per_kelvin == pytest.approx(-2.4e-6, abs=0.3e-6)
    assert throttle_per_volt == pytest.approx(3.2e-6, abs=1e-6)


def test_starting_point_of_a_corner_off_the_sign_off_set():
    spec = model.RANGES["a"]
    assert model.starting_point(spec, "slow_hot", 125) == spec.guesses["slow_hot"]
    cold = model.starting_point(spec, "tt_cold", -40)
    assert cold[:2] == spec.guesses["tt"][:2] and cold[2:] == spec.guesses["slow_cold"][2:]
    assert model.starting_point(spec, "fast_hot_high", 125)[2:] == spec.guesses["slow_hot"][2:]
    assert model.starting_point(spec, "tt_high", 27) == spec.guesses["tt"]


def test_closed_balance_between_two_levels():
    figures = [(2.0e-3, complex(-20.0, -166.0)), (2.2e-3, complex(-16.0, -164.6))]
    weight = (20.0 - 18.3) / 4.0
    amplitude, reactance = model.closed_balance(figures, 18.3)
    assert amplitude == pytest.approx(2.0e-3 + weight * 0.2e-3)
    assert reactance == pytest.approx(-166.0 + weight * 1.4)
    assert model.closed_balance(figures[::-1], 18.3) == pytest.approx((amplitude, reactance))
    with pytest.raises(ModelError):
        model.closed_balance([figures[0], (2.2e-3, complex(-20.0, -164.0))], 18.3)


def test_pushing_keeps_its_sign_and_spread_takes_the_corner():
    pullings = {"corner": 62.612, "low": 62.606, "high": 62.618, "cold": 62.728, "hot": 62.484}
    pushing, spread = model.pushing_and_spread(pullings)
    assert pushing == pytest.approx(0.012) and spread == pytest.approx(0.244)
    pushing, spread = model.pushing_and_spread(dict(pullings, corner=62.9, low=62.618, high=62.606))
    assert pushing == pytest.approx(-0.012) and spread == pytest.approx(62.9 - 62.484)


def test_check_drift_between_windows():
    # -35 and +2 ohm put the balance at 1.8 + 0.7 * 16.7 / 37 mA; one window
    # earlier -36 and +2.5 ohm put it at 1.8 + 0.7 * 17.7 / 38.5 mA
    last = [(1.8e-3, complex(-35.0, 0)), (2.5e-3, complex(2.0, 0))]
    earlier = [(1.8e-3, complex(-36.0, 0)), (2.5e-3, complex(2.5, 0))]
    now, before = 1.8 + 0.7 * 16.7 / 37, 1.8 + 0.7 * 17.7 / 38.5
    expected = abs(now - before) / now * 100
    assert model.balance_drift(last, earlier, 18.3, 2.1e-3) == pytest.approx(expected)
    assert model.balance_drift(earlier, last, 18.3, 2.1e-3) == pytest.approx(abs(now - before) / before * 100)
    assert model.balance_drift(last, last, 18.3, 2.1e-3) == 0


def test_balance_far_from_its_grid_runs_another_grid(monkeypatch):
    spec = model.RANGES["a"]
    centres, answers = [], []
    def grid(bench, spec, center, pins, report, label, prefix, startup=False, ac=True, slopes=None,
             transfer=None):
        centres.append((center, prefix))
        amplitude, throttle = answers.pop(0)
        return balance_with_reactance(-165.0, amplitude, throttle)
    monkeypatch.setattr(model, "grid_balance", grid)
    notes = []
    # 10% is 1.67 amplitude steps of 6%, so the second grid is centred on the first balance
    answers[:] = [(2.0e-3 * 1.10, 40e-6), (2.0e-3 * 1.11, 40.5e-6)]
    balance = model.find_balance(None, spec, (2.0e-3, 40e-6), (0.7, 0.7), notes.append)
    assert centres[0] == ((2.0e-3, 40e-6), "") and centres[1][1] == "grid1_"
    assert centres[1][0] == pytest.approx((2.2e-3, 40e-6))
    assert balance.amplitude == pytest.approx(2.22e-3) and "steps from the grid" in notes[0]
    # a balance ten throttle steps away moves the grid by three steps only
    centres.clear()
    answers[:] = [(2.0e-3, 30e-6), (2.0e-3, 37.5e-6)]
    model.find_balance(None, spec, (2.0e-3, 40e-6), (0.7, 0.7), notes.append)
    assert centres[1][0] == pytest.approx((2.0e-3, 37e-6))
    # within 1.5 steps in both axes one grid is enough
    centres.clear()
    answers[:] = [(2.0e-3 * 1.08, 41.4e-6)]
    model.find_balance(None, spec, (2.0e-3, 40e-6), (0.7, 0.7), notes.append)
    assert len(centres) == 1
    # off the grid three times fails
    answers[:] = [(2.0e-3, 30e-6)] * 3
    with pytest.raises(ModelError, match="three level grids"):
        model.find_balance(None, spec, (2.0e-3, 40e-6), (0.7, 0.7), notes.append)
    # a corner's grid must sit within half a step
    centres.clear()
    answers[:] = [(2.0e-3, 40.7e-6), (2.0e-3, 40.75e-6)]
    model.find_balance(None, spec, (2.0e-3, 40e-6), (0.7, 0.7), notes.append, tolerance=0.5)
    assert len(centres) == 2 and centres[1][0] == pytest.approx((2.0e-3, 40.7e-6))


class SweepPlot:
    def __init__(self, levels, currents):
        self.vectors = {"v(xdut.xloop.hold_gate)": np.array(levels), "i(vloop)": np.array(currents)}

    def __getitem__(self, name):
        return self.vectors[name]


def test_transfer_counts_a_repeated_level_once():
    # the loop returns 2 mA a volt above 0.3 V, into its probe as a negative current
    down = SweepPlot([0.35, 0.335, 0.32], [-2e-3 * (v - 0.3) for v in (0.35, 0.335, 0.32)])
    up = SweepPlot([0.35, 0.365, 0.38], [-2e-3 * (v - 0.3) for v in (0.35, 0.365, 0.38)])
    transfer = model.transfer_curve([down, up])
    assert transfer(0.357) == pytest.approx(2e-3 * 0.057)
    # linear past both ends
    assert transfer(0.4) == pytest.approx(2e-3 * 0.1) and transfer(0.31) == pytest.approx(2e-3 * 0.01)
    with pytest.raises(ModelError, match="4 distinct"):
        model.transfer_curve([down, SweepPlot([0.35, 0.365], [-1e-4, -1.3e-4])])


class LadderBench:
    """A bench whose small runs fail at the levels and parts that it is told to fail.

    fails maps (part, gate level or None) to the number of settings that fail there.
    """

    def __init__(self, folder, fails):
        self.folder = folder
        self.operating = None
        self.loop_netlist = "* loop cut"
        self.fails = dict(fails)
        self.settings = []

    def run(self, deck, setting, netlist=None, header=None, name="run"):
        self.settings.append(setting)
        (self.folder / f"{name}.log").write_text(setting)
        part = int(re.search(r"part=(\d+)", setting).group(1))
        self.hold = float(re.search(r" hold=(\S+)", setting).group(1))
        key = (part, round(self.hold, 6) if part == model.PART_POINT else None)
        if self.fails.get(key, 0) > 0:
            self.fails[key] -= 1
            raise ModelError("Transient op failed, timestep too small")
        for raw in model.SMALL_RAWS:
            (self.folder / f"{raw}.raw").write_text(raw)


class LadderPlot:
    def __init__(self, levels):
        levels = np.array(levels)
        self.vectors = {"v(xdut.xloop.hold_gate)": levels, "i(vloop)": -2e-3 * (levels - 0.3),
                        "v(xo)": np.array([0.61]), "v(xi)": np.array([0.57])}

    def __getitem__(self, name):
        return self.vectors[name]


def ladder_bench(monkeypatch, tmp_path, fails, whole_points=None):
    bench = LadderBench(tmp_path, fails)
    levels = whole_points or [0.35 + step for step in model.TRANSFER_STEPS]
    def read_all(path):
        if path.name != "transfer.raw":
            return [LadderPlot([bench.hold])]
        part = int(re.search(r"part=(\d+)", bench.settings[-1]).group(1))
        return [LadderPlot(levels if part in (0, model.PART_POINTS) else [bench.hold])]
    monkeypatch.setattr(model.rawfile, "read_all", read_all)
    monkeypatch.setattr(model, "setting", lambda spec, lines: "\n".join(lines))
    return bench


def test_small_run_whole_when_the_first_setting_solves(monkeypatch, tmp_path):
    bench = ladder_bench(monkeypatch, tmp_path, {})
    transfer = model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "small_0")
    assert transfer(0.36) == pytest.approx(2e-3 * 0.06)
    assert len(bench.settings) == 1 and ".csparam part=0" in bench.settings[0]
    assert bench.operating == (0.61, 0.57)


def test_small_run_part_by_part_after_a_failure(monkeypatch, tmp_path, capsys):
    # the whole run fails, and the point 10 mV above the hold level fails twice more
    bench = ladder_bench(monkeypatch, tmp_path, {(0, None): 1, (1, 0.36): 2})
    transfer = model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "small_0", startup=True)
    assert transfer(0.345) == pytest.approx(2e-3 * 0.045) and transfer(0.375) == pytest.approx(2e-3 * 0.075)
    # whole, five points (one with two retries), three AC runs and the start-up
    assert len(bench.settings) == 1 + 5 + 2 + 3 + 1
    retried = [setting for setting in bench.settings if " hold=0.36\n" in setting]
    assert [setting.splitlines()[0] for setting in retried] == [o for o, _ in model.SOLVER_LADDER[:3]]
    parts = [int(re.search(r"part=(\d+)", setting).group(1)) for setting in bench.settings]
    assert parts[-4:] == [2, 3, 4, 5]
    for raw in ("gate", "hold", "mirror", "startup"):
        assert (tmp_path / f"{raw}.raw").read_text() == raw
    assert bench.operating == (0.61, 0.57)
    notes = capsys.readouterr().err
    assert notes.count("did not solve") == 3 and "error" not in notes.lower()
    # each failed run's log is kept beside the retries, with the setting it ran
    assert "part=0" in (tmp_path / "small_0_whole.log").read_text()
    kept = sorted(path.name for path in tmp_path.glob("small_0_point4_setting*.log"))
    assert len(kept) == 2 and "klu" in (tmp_path / kept[1]).read_text()
    # the product's ladder starts with the Sparse solver's setting that the sign-off corners solve
    assert model.SOLVER_LADDER[0] == (".options gmin=1e-10 rshunt=1e12", True)


def test_small_run_without_a_nodeset_on_its_fourth_setting(monkeypatch, tmp_path):
    bench = ladder_bench(monkeypatch, tmp_path, {(0, None): 1, (2, None): 3})
    model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "small_0")
    gate = [setting for setting in bench.settings if "part=2" in setting]
    assert len(gate) == 4 and all(".nodeset v(xo)=0.6 v(xi)=0.55" in g for g in gate[:3])
    assert ".nodeset" not in gate[3]


def test_small_run_fails_when_every_setting_fails_a_part(monkeypatch, tmp_path):
    ladder = len(model.SOLVER_LADDER)
    bench = ladder_bench(monkeypatch, tmp_path, {(0, None): 1, (4, None): ladder})
    with pytest.raises(ModelError, match="no solver setting") as error:
        model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "small_0")
    assert str(error.value).count("timestep too small") == 1 + ladder
    assert bench.operating is None


def test_small_run_without_ac_runs_its_points_alone(monkeypatch, tmp_path):
    bench = ladder_bench(monkeypatch, tmp_path, {})
    transfer = model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "pins", ac=False)
    assert transfer(0.36) == pytest.approx(2e-3 * 0.06)
    assert len(bench.settings) == 1 and f".csparam part={model.PART_POINTS}" in bench.settings[0]
    # after a failure, the five points one by one and no AC run
    bench = ladder_bench(monkeypatch, tmp_path, {(model.PART_POINTS, None): 1})
    model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "pins", ac=False)
    parts = [int(re.search(r"part=(\d+)", setting).group(1)) for setting in bench.settings]
    assert parts == [model.PART_POINTS] + [model.PART_POINT] * 5


def test_small_run_with_too_few_transfer_points_goes_part_by_part(monkeypatch, tmp_path):
    # a whole run that writes four of the five levels is a failed run, not a transfer
    bench = ladder_bench(monkeypatch, tmp_path, {}, whole_points=[0.35 + step for step in model.TRANSFER_STEPS[:4]])
    transfer = model.small_run(bench, model.RANGES["a"], 40e-6, 0.35, (0.6, 0.55), "small_0")
    assert transfer(0.37) == pytest.approx(2e-3 * 0.07)
    assert len(bench.settings) == 1 + 5 + 3


# Port phasor

F0 = 100e6


def sine_record(amplitude, phase, cycles=40, points=50, frequency=F0):
    t = np.arange(cycles * points + 1) / (points * frequency)
    return t, amplitude * np.cos(2 * np.pi * frequency * t + phase)


def test_phasor_of_a_known_sine():
    t, v = sine_record(0.3, 0.7)
    value = model.phasor(t, v, F0, 10 / F0, 30 / F0)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)
    # a window of 20.6 cycles is cut to 20 whole ones, so an offset and a partial cycle leave no trace
    value = model.phasor(t, v + 0.5, F0, 9.4 / F0, 30 / F0)
    assert abs(value) == pytest.approx(0.3, rel=1e-3) and np.angle(value) == pytest.approx(0.7, abs=1e-3)
    # ends between samples are interpolated
    value = model.phasor(t, v, F0, 10.13 / F0, 30.13 / F0)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)


def test_port_impedance_of_a_known_load():
    # V = (R + jX) I for a current I cos(w t)
    t, current = sine_record(2e-3, 0.0)
    resistance, reactance = -18.3, -165.0
    _, voltage = sine_record(2e-3 * math.hypot(resistance, reactance), math.atan2(reactance, resistance))
    amplitude, impedance = model.port_figures(t, voltage, current, F0, 20 / F0, 40 / F0)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert impedance.real == pytest.approx(resistance, abs=0.05)
    assert impedance.imag == pytest.approx(reactance, abs=0.05)
    # the other sign of the phase is the other sign of the reactance
    _, voltage = sine_record(2e-3 * math.hypot(resistance, reactance), -math.atan2(reactance, resistance))
    assert model.port_figures(t, voltage, current, F0, 20 / F0, 40 / F0)[1].imag == pytest.approx(-reactance, abs=0.05)


def test_phasor_outside_its_record_fails():
    t, v = sine_record(0.3, 0.0, cycles=10)
    with pytest.raises(model.MeasureError):
        model.phasor(t, v, F0, 5 / F0, 11 / F0)
    with pytest.raises(model.MeasureError):
        model.phasor(t, v, F0, 5.2 / F0, 5.9 / F0)
    with pytest.raises(model.MeasureError):
        model.phasor(t[:0], v[:0], F0, 0, 1 / F0)
    with pytest.raises(model.MeasureError):
        model.port_figures(t, v, np.zeros_like(v), F0, 2 / F0, 8 / F0)
    # an end written a little short of the stop time is taken at the record's end
    assert abs(model.phasor(t, v, F0, 0, 10.001 / F0)) == pytest.approx(0.3, rel=1e-3)


def test_missing_level_record_fails(tmp_path):
    bench = model.Bench(tmp_path, "", "", "tt", 27, 2.5)
    with pytest.raises(model.RawFileError):
        bench.read("levels_0.raw")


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
    full, levels = model.top_cell(), model.top_cell(buffer=False)
    assert "XBUF" in full and "XMBUFLOAD" not in full
    assert "XBUF " not in levels and levels.count("XMBUFLOAD IBUF IBUF VDD VDD") == 1
    assert "THR_LOOP" in levels and "ICORE_OUT" in levels


def test_closed_top_is_the_cell_as_built():
    closed = model.top_cell(cut=False)
    assert closed == (model.ROOT / "cells" / "kusxo.spice").read_text()
    assert "THR_LOOP" not in closed and "ICORE_OUT" not in closed
    assert "XMBUFLOAD" in model.top_cell(cut=False, buffer=False)


def test_level_top_without_a_buffer_instance_fails(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (model.ROOT / "cells" / "kusxo.spice").read_text()
    (cells / "kusxo.spice").write_text(text.replace("XBUF ", "XOUT "))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "model_buffer_load.inc").write_text("* load\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(ModelError, match="0 buffer instances"):
        model.top_cell(buffer=False)
