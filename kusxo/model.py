"""Envelope model of the oscillator: balance amplitude, envelope-loop stability, frequency and start-up.

The resonator's motional current is a slowly varying sine of amplitude I. The
circuit is characterised with its amplitude loop cut at THR, so the balance is
where the port resistance equals -R1 and the loop's own throttle current equals
the throttle current that the bias block was given. Around that balance the
loop is linear, and its gain follows from the cut blocks' AC responses and the
resonator's envelope equation. `python3 -m kusxo.model a|b` runs the block
simulations at signoff's corner, then the transistors' own closed-loop balance
for comparison, and prints the figures.
"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from kusxo import balance, jitter, kit, loopgain, measure, rawfile
from kusxo.measure import MeasureError
from kusxo.rawfile import RawFileError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# Resonator envelope

def envelope_pole(amplitude, slope, l1):
    """Envelope pole in rad/s of a series arm held by a resistance R(I).

    For a series RLC arm whose current is I(t) cos(w t), with the rest of the
    circuit presenting R(I) at the arm's terminals, energy balance over one cycle
    gives dI/dt = -(R1 + R(I)) I / (2 L1). At the balance R = -R1, and a small
    change dI decays at I dR/dI / (2 L1). With R(I) = -m R1 I0/I (a hard limiter)
    that is m R1/(2 L1), so the margin sets the pole in units of R1/(2 L1).
    """
    return amplitude * slope / (2 * l1)


def envelope_response(s, amplitude, slope, control_slope, l1):
    """dI/dx of the arm's amplitude for a control x that moves the resistance by control_slope."""
    return -(amplitude * control_slope / (2 * l1)) / (s + envelope_pole(amplitude, slope, l1))


def growth_rate(margin, r1, l1):
    """Small-signal growth rate in 1/s: the net resistance (margin - 1) R1 over 2 L1."""
    return (margin - 1) * r1 / (2 * l1)


def startup_time(margin, r1, l1, final, temperature):
    """Time for the motional current to grow from its thermal level to the final amplitude.

    The arm's thermal energy kT/2 in L1 gives an rms current of sqrt(kT/L1). The
    growth rate is the small-signal one throughout, so the figure is a lower bound
    on the last few time constants, where the loop throttles the core.
    """
    rate = growth_rate(margin, r1, l1)
    if rate <= 0:
        raise ModelError(f"the small-signal margin {margin:.3g} does not start the oscillator")
    noise = math.sqrt(BOLTZMANN * (temperature + 273.15) / l1)
    return math.log(final / noise) / rate


# Frequency against the load

def port_capacitance(frequency, reactance):
    """Capacitance that a capacitive port reactance X stands for, -1/(w X)."""
    if reactance >= 0:
        raise ModelError(f"the port is not capacitive at {frequency:g} Hz (X = {reactance:.4g} ohm)")
    return -1 / (2 * math.pi * frequency * reactance)


def pulling_ppm(c1, capacitance):
    """Oscillation frequency over the series resonance, in ppm.

    The arm's reactance cancels the port's at f = fs sqrt(1 + C1/C), with C the
    port's whole capacitance, C0 included ("Recent Development of Quartz
    Oscillators", section 2, equation 8). C1 is far below C, so the root is
    expanded to first order.
    """
    return c1 / (2 * capacitance) * 1e6


# Envelope loop

def loop_gain(frequency, gate, hold, mirror, hold_per_throttle, hold_per_amplitude, envelope):
    """Loop gain T of the amplitude loop cut at THR, positive at low frequency.

    A throttle change dt reaches the core through the main legs' RC (mirror, the
    bias block's shape normalised to 1 at low frequency). The hold level moves
    directly with the core's gain (hold_per_throttle) and through the arm's
    amplitude (hold_per_amplitude times envelope, the arm's dI/dt), passes the
    detector's pole (hold, normalised), and the OTA and throttle return
    gate * dhold as throttle current.
    """
    returned = gate * hold * mirror * (hold_per_throttle + hold_per_amplitude * envelope)
    return -returned


def closed_loop_step(frequency, gain, bandwidth, points=1 << 16):
    """Step response of T/(1 + T), the loop's reference-to-output transfer.

    The response is sampled on a linear grid up to 20 times the bandwidth, or
    further where |T| is still above -60 dB, and turned into an impulse response
    by an inverse FFT. The record is periodic, so its second half stands for
    negative times. Outside the given sweep T is held at its end values.
    Returns times and the step, whose final value is T(0)/(1 + T(0)).
    """
    loud = np.flatnonzero(np.abs(gain) >= 1e-3)
    top = max(20 * bandwidth, frequency[loud[-1]] if len(loud) else 0)
    grid = np.linspace(0, top, points // 2 + 1)
    logf = np.log(frequency)
    where = np.log(np.clip(grid, frequency[0], frequency[-1]))
    magnitude = np.interp(where, logf, np.log(np.abs(gain)))
    phase = np.interp(where, logf, np.unwrap(np.angle(gain)))
    sampled = np.exp(magnitude + 1j * phase)
    closed = sampled / (1 + sampled)
    closed[-1] = closed[-1].real
    impulse = np.fft.irfft(closed, points)
    # Each sample carries the area of one sample interval around it, so the
    # running sum belongs half an interval later.
    return (np.arange(points) + 0.5) / (2 * top), np.cumsum(impulse)


def settling_time(times, step, tolerance=0.02):
    """Time after which the step stays within tolerance of its final value.

    Only the record's first half counts. The final value is the mean of its
    last fifth, which must itself be flat to the tolerance, otherwise the
    record is too short.
    """
    half = len(step) // 2
    tail = step[half - max(half // 5, 2):half]
    final = np.mean(tail)
    if final == 0 or np.ptp(tail) > tolerance * abs(final):
        raise ModelError("the step has not settled within its record")
    outside = np.flatnonzero(np.abs(step[:half] - final) > tolerance * abs(final))
    return times[0] if len(outside) == 0 else times[outside[-1] + 1]


# Balance from the cut loop

def bilinear(x, y, values):
    """Coefficients of v = a + b x + c y + d x y through the four corners of a grid."""
    matrix = np.array([[1, xi, yi, xi * yi] for xi, yi in zip(x, y)])
    return np.linalg.solve(matrix, np.asarray(values, dtype=float))


def evaluate(coefficients, x, y):
    a, b, c, d = coefficients
    return a + b * x + c * y + d * x * y


def gradient(coefficients, x, y):
    _, b, c, d = coefficients
    return b + d * y, c + d * x


def solve_balance(resistance, hold, transfer, r1, start):
    """Amplitude I and throttle t where R(I, t) = -R1 and the loop returns t.

    resistance and hold are bilinear fits over (I, t); transfer gives the loop's
    throttle current for a hold level. Newton's method on the two equations.
    """
    amplitude, throttle = start
    for _ in range(50):
        first = evaluate(resistance, amplitude, throttle) + r1
        level = evaluate(hold, amplitude, throttle)
        second = transfer(level) - throttle
        r_amplitude, r_throttle = gradient(resistance, amplitude, throttle)
        h_amplitude, h_throttle = gradient(hold, amplitude, throttle)
        slope = (transfer(level + 1e-4) - transfer(level - 1e-4)) / 2e-4
        jacobian = np.array([[r_amplitude, r_throttle],
                             [slope * h_amplitude, slope * h_throttle - 1]])
        step = np.linalg.solve(jacobian, [-first, -second])
        amplitude, throttle = amplitude + step[0], throttle + step[1]
        if abs(step[0]) < 1e-9 * abs(amplitude) and abs(step[1]) < 1e-12:
            return amplitude, throttle
    raise ModelError("the balance did not converge")


def amplitude_error(levels, resistances, r1, model):
    """Error of the model's amplitude against the transistors' balance, in percent.

    The two levels sit at model/1.15 and model/0.85, so a balance between them
    is within 15% of the transistors' figure. Where they do not bracket it, the
    figure is extrapolated from the two levels and is at least 15%.
    """
    (low, high), (r_low, r_high) = levels, resistances
    if r_low == r_high:
        raise ModelError("the port resistance is the same at both levels")
    transistors = low + (-r1 - r_low) * (high - low) / (r_high - r_low)
    bracketed = (r_low + r1) * (r_high + r1) <= 0
    if transistors <= 0:
        return math.inf, transistors, bracketed
    error = abs(model - transistors) / transistors * 100
    if not bracketed:
        error = max(error, 15.0001)
    return error, transistors, bracketed


# Block simulations

@dataclass
class Range:
    name: str
    f0: float
    r1: float
    l1: float
    c1: float
    include: str
    # per corner: motional current and throttle current at the balance, pin means
    guesses: dict
    amplitude_step: float
    throttle_step: float
    level_time: float
    window: float
    check_time: tuple
    sweep_count: int = 8
    points: int = 50


# Starting points are the closed-loop balances of the CI run of 777ed13
# (balance_a and balance_b, extracted core) and the pin means of their decks.
RANGES = {
    "a": Range(
        name="a", f0=100.256e6, r1=18.3, l1=2.1e-3, c1=1.2e-15,
        include="benches/model_range_a.inc",
        guesses={
            "tt": (2.095e-3, 44.26e-6, 0.678, 0.669),
            "slow_hot": (2.530e-3, 39.65e-6, 0.608, 0.570),
            "slow_cold": (2.238e-3, 42.33e-6, 0.748, 0.737),
            "fast_cold": (1.743e-3, 48.72e-6, 0.747, 0.744),
        },
        amplitude_step=0.06, throttle_step=1.0e-6,
        level_time=1.5e-6, window=0.3e-6, check_time=(2.2e-6, 2.2e-6),
    ),
    "b": Range(
        name="b", f0=305.28e6, r1=10.9, l1=90.6e-6, c1=3.0e-15,
        include="benches/model_range_b.inc",
        guesses={
            "tt": (7.058e-3, 69.27e-6, 0.756, 0.701),
            "slow_hot": (7.826e-3, 48.47e-6, 0.859, 0.630),
            "slow_cold": (7.066e-3, 59.17e-6, 0.832, 0.773),
            "fast_cold": (6.269e-3, 87.01e-6, 0.763, 0.751),
        },
        amplitude_step=0.06, throttle_step=4e-6,
        level_time=0.5e-6, window=0.2e-6, check_time=(1.0e-6, 1.2e-6),
    ),
}


class Bench:
    """The corner's header and netlist, and a folder to run decks in."""

    def __init__(self, folder, header, netlist, corner, temperature, supply):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.netlist_path = None
        self.corner = corner
        self.temperature = temperature
        self.supply = supply

    def deck(self, name):
        return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))

    def run(self, deck, setting, netlist=None, header=None, name="run"):
        (self.folder / "setting.inc").write_text(setting.replace("$ROOT", str(ROOT)))
        (self.folder / "model_cells.spice").write_text(netlist or self.netlist)
        try:
            kit.run(loopgain.bench_deck(self.deck(deck), header or self.header, "model_cells.spice"),
                    self.folder, name)
        except kit.SimulationError as error:
            raise ModelError(str(error)) from None
        except Exception as error:
            raise ModelError(f"{deck}: {error}") from None

    def read(self, name):
        return rawfile.read(self.folder / name)


def open_top(buffer=True):
    """The top cell with the loop's THR and the bias block's core output on their own nets.

    Without buffer, the buffer instance gives way to its load on the macro.
    """
    text = (ROOT / "cells" / "kusxo.spice").read_text()
    text = loopgain.split(text, "kusxo", "XLOOP", "THR", "THR_LOOP")
    text = loopgain.split(text, "kusxo", "XBIAS", "XO", "ICORE_OUT")
    if not buffer:
        load = (ROOT / "benches" / "model_buffer_load.inc").read_text()
        text, count = re.subn(r"(?im)^XBUF\b.*$", lambda _: load.rstrip("\n"), text)
        if count != 1:
            raise ModelError(f"the top cell holds {count} buffer instances, not one")
    return text


def setting(spec, lines):
    include = (ROOT / spec.include).read_text()
    return include + "\n".join(lines) + "\n"


def level_run(bench, spec, throttle, amplitudes, presets, index):
    tupper = math.ceil(spec.level_time * spec.f0) / spec.f0
    tstep = 1 / (spec.f0 * points(bench, spec, buffer=False))
    lines = [
        f".param throttle={throttle:.6g} lower={amplitudes[0]:.6g} upper={amplitudes[1]:.6g}",
        f".param tupper={tupper:.6g} xo0={presets[0]:.6g} xi0={presets[1]:.6g}",
        f".csparam tstep={tstep:.6g}",
        f".csparam tstop={2 * tupper:.6g}",
    ]
    bench.run("model_levels.sp", setting(spec, lines), name=f"levels_{index}")
    raw = bench.folder / f"levels_{index}.raw"
    (bench.folder / "levels.raw").replace(raw)
    plot = rawfile.read(raw)
    rows = []
    for stop in (tupper, 2 * tupper):
        span = measure.window(plot.scale, stop - spec.window, stop)
        t = plot.scale[span]
        port = plot["v(xi)"][span] - plot["v(xo)"][span]
        resistance, amplitude = balance.level_figures(t, port, plot["i(vport)"][span])
        rows.append(dict(
            amplitude=amplitude, throttle=throttle, resistance=resistance,
            reactance=-2 * measure.mean(t, port * np.sin(2 * np.pi * spec.f0 * t)) / amplitude,
            hold=measure.mean(t, plot["v(xdut.xloop.hold)"][span]),
            out=measure.mean(t, plot["v(xdut.xloop.out)"][span]),
            thr=measure.mean(t, plot["v(xdut.thr)"][span]),
            gate=measure.mean(t, plot["v(xdut.xbias.gate)"][span]),
            xo=measure.mean(t, plot["v(xo)"][span]),
            xi=measure.mean(t, plot["v(xi)"][span]),
            swing=fundamental(t, plot["v(xo)"][span], spec.f0),
            returned=-measure.mean(t, plot["i(vloop)"][span]),
            core=measure.mean(t, plot["i(vcore)"][span]),
        ))
    return rows


def points(bench, spec, buffer=True):
    """Time points a cycle. Cold at the high supply, the buffer's output pair stalls the
    run at 50, as in the balance benches, so runs with the buffer take twice as many."""
    return 2 * spec.points if buffer and bench.temperature < -10 and bench.supply > 2.5 else spec.points


def fundamental(t, v, frequency):
    """Amplitude of the component at frequency over the window."""
    phase = 2 * np.pi * frequency * t
    span = t[-1] - t[0]
    cosine = 2 * measure.mean(t, v * np.cos(phase)) if span > 0 else 0
    sine = 2 * measure.mean(t, v * np.sin(phase)) if span > 0 else 0
    return math.hypot(cosine, sine)


def response(plot, vector, frequency):
    """A complex AC vector on the model's frequency grid, held flat outside the sweep."""
    if not plot.is_complex:
        raise ModelError(f"{plot.path}: not an AC plot")
    values = plot[vector]
    x = np.log(plot.scale)
    grid = np.log(np.clip(frequency, plot.scale[0], plot.scale[-1]))
    return np.interp(grid, x, values.real) + 1j * np.interp(grid, x, values.imag)


def port_impedance(plot, frequency):
    return response(plot, "v(xi)", np.array([frequency]))[0] - response(plot, "v(xo)", np.array([frequency]))[0]


TRANSFER_STEPS = (-0.03, -0.015, 0.0, 0.015, 0.03)


def transfer_curve(plots):
    """The loop's throttle current against its detector-side gate level, from operating points."""
    points = sorted((float(p["v(xdut.xloop.hold_gate)"][0]), -float(p["i(vloop)"][0])) for p in plots)
    level, returned = np.array(points).T
    if len(points) != len(TRANSFER_STEPS) or np.any(np.diff(level) <= 0):
        raise ModelError(f"the transfer runs hold {len(points)} points, not {len(TRANSFER_STEPS)} distinct ones")
    # linear past the ends, so that Newton's method sees a slope there too
    def transfer(v):
        if v < level[0]:
            return float(returned[0] + (v - level[0]) * (returned[1] - returned[0]) / (level[1] - level[0]))
        if v > level[-1]:
            return float(returned[-1] + (v - level[-1]) * (returned[-1] - returned[-2]) / (level[-1] - level[-2]))
        return float(np.interp(v, level, returned))
    return transfer


def small_run(bench, spec, throttle, hold, name):
    lines = [
        f".param throttle={throttle:.6g} hold={hold:.6g}",
    ] + [f".csparam hold_{k + 1}={hold + step:.6g}" for k, step in enumerate(TRANSFER_STEPS)]
    (bench.folder / "transfer.raw").unlink(missing_ok=True)
    bench.run("model_small.sp", setting(spec, lines), bench.loop_netlist, name=name)
    return transfer_curve(rawfile.read_all(bench.folder / "transfer.raw"))


def check_run(bench, spec, levels, presets):
    tupper = math.ceil(spec.check_time[0] * spec.f0) / spec.f0
    tstop = tupper + math.ceil(spec.check_time[1] * spec.f0) / spec.f0
    tstep = 1 / (spec.f0 * points(bench, spec))
    lines = [
        f".param lower={levels[0]:.6g} upper={levels[1]:.6g} tupper={tupper:.6g}",
        ".param " + " ".join(f"{key}0={value:.6g}" for key, value in presets.items()),
        f".csparam tstep={tstep:.6g}",
        f".csparam tstop={tstop:.6g}",
    ]
    bench.run("model_check.sp", setting(spec, lines), name="check")
    plot = bench.read("check.raw")
    resistances, amplitudes = [], []
    for stop in (tupper, tstop):
        span = measure.window(plot.scale, stop - spec.window, stop)
        port = plot["v(xi)"][span] - plot["v(xo)"][span]
        resistance, amplitude = balance.level_figures(plot.scale[span], port, plot["i(vport)"][span])
        resistances.append(resistance)
        amplitudes.append(amplitude)
    return amplitudes, resistances


def port_sweep(bench, spec, throttle, slope, supplies, temperature, name):
    """Port reactance where the small-signal port resistance is -R1, one figure a supply.

    The throttle current is raised in equal steps from the balance's, which
    lowers the core current until the small-signal resistance crosses -R1. A
    first run finds each supply's core current at the balance's throttle, and
    with the grid's slope of core current against throttle that gives the
    throttle at which the core would stop. The sweep ends at 90% of the way
    there, because near the end the bias block's mirror starves and its
    operating point can fail (98% failed at 125 C on the fast process). The
    crossing lies near 65% in every sign-off run.
    """
    header = bench.header
    if temperature is not None:
        header, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", header)
        if count != 1:
            raise ModelError("the corner's header has no single .temp line")

    lines = [".control", "set filetype=binary", "set appendwrite", f"alterparam throttle={throttle:.6g}"]
    for supply in supplies:
        lines += [f"alterparam vdd={supply:.6g}", "reset", "op", "write core.raw i(vcore)"]
    lines += ["rusage time", ".endc"]
    (bench.folder / "core.raw").unlink(missing_ok=True)
    bench.run("model_port.sp", setting(spec, lines), header=header, name=f"{name}_core")
    cores = [float(plot["i(vcore)"][0]) for plot in rawfile.read_all(bench.folder / "core.raw")]
    if len(cores) != len(supplies) or slope >= 0:
        raise ModelError(f"{name}: {len(cores)} operating points for {len(supplies)} supplies,"
                         f" core slope {slope:.4g}")

    lines = [".control", "set filetype=binary", "set appendwrite"]
    for supply, core in zip(supplies, cores):
        last = throttle + 0.9 * core / -slope
        step = (last - throttle) / (spec.sweep_count - 1)
        lines.append(f"alterparam vdd={supply:.6g}")
        for k in range(spec.sweep_count):
            lines += [f"alterparam throttle={throttle + k * step:.6g}", "reset",
                      f"ac lin 3 {0.999 * spec.f0:.9g} {1.001 * spec.f0:.9g}",
                      "write sweep.raw v(xi) v(xo)"]
    lines += ["rusage time", ".endc"]
    sweep = bench.folder / "sweep.raw"
    sweep.unlink(missing_ok=True)
    bench.run("model_port.sp", setting(spec, lines), header=header, name=name)
    plots = rawfile.read_all(sweep)
    if len(plots) != len(supplies) * spec.sweep_count:
        raise ModelError(f"{sweep}: {len(plots)} AC runs, expected {len(supplies) * spec.sweep_count}")
    reactances = []
    for index, supply in enumerate(supplies):
        runs = plots[index * spec.sweep_count:(index + 1) * spec.sweep_count]
        z = np.array([port_impedance(plot, spec.f0) for plot in runs])
        reactances.append(reactance_at(z, spec.r1, f"{supply:g} V, {temperature} C"))
    return reactances


def reactance_at(z, r1, where):
    """Reactance where the resistance first crosses -R1, from cubic fits against the step number.

    Resistance and reactance move smoothly with the throttle current. Straight
    lines between the steps moved the pushing by as much as its own size, so
    cubics through the four steps around the crossing are used.
    """
    above = z.real + r1 > 0
    k = np.flatnonzero(above)
    if len(k) == 0 or k[0] == 0:
        raise ModelError(f"the small-signal port resistance does not cross -R1 in the sweep ({where}):"
                         f" {z.real[0]:.4g} to {z.real[-1]:.4g} ohm")
    k = k[0]
    first = min(max(k - 2, 0), max(len(z) - 4, 0))
    steps = np.arange(first, min(first + 4, len(z)))
    degree = len(steps) - 1
    resistance = np.polynomial.Polynomial.fit(steps, z.real[steps], degree)
    reactance = np.polynomial.Polynomial.fit(steps, z.imag[steps], degree)
    roots = (resistance + r1).roots()
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and k - 1 <= root.real <= k]
    if len(inside) != 1:
        raise ModelError(f"the fitted port resistance crosses -R1 {len(inside)} times between two steps ({where})")
    return float(reactance(inside[0]))


FREQUENCY = np.logspace(-1, 8, 901)


def margins(frequency, gain, report, name):
    """Phase margin, unity-gain frequency and low-frequency gain in dB.

    A loop whose gain stays below 1 at every frequency has no crossover, so it
    is stable whatever its phase. Its margin is given as 180 degrees and its
    unity-gain frequency as None.
    """
    magnitude = np.abs(gain)
    if magnitude.max() < 1:
        report(f"the {name} gain stays below 1 (at most {20 * np.log10(magnitude.max()):.3g} dB),"
               " so it has no crossover, and its phase margin is printed as 180 deg")
        return 180.0, None, 20 * np.log10(magnitude[0])
    return loopgain.margins(frequency, gain)


def corner_frequency(frequency, gain):
    """Frequency where |T| has fallen 3 dB below its low-frequency value."""
    below = np.flatnonzero(np.abs(gain) < np.abs(gain[0]) / math.sqrt(2))
    if len(below) == 0:
        raise ModelError("the loop gain does not fall within the sweep")
    return frequency[below[0]]


def characterise(bench, spec, report):
    """Block simulations and the model's figures, in the order of their use."""
    guess = spec.guesses.get(bench.corner, spec.guesses["tt"])
    amplitude0, throttle0, xo0, xi0 = guess
    (bench.folder / "open.spice").write_text(open_top())
    (bench.folder / "open_levels.spice").write_text(open_top(buffer=False))
    bench.loop_netlist = loopgain.split(bench.netlist, "kusxo_loop", "Xm1", "hold", "hold_gate")

    # Motional current and throttle grid
    amplitudes = (amplitude0 * (1 - spec.amplitude_step), amplitude0 * (1 + spec.amplitude_step))
    rows = []
    for index, throttle in enumerate((throttle0 - spec.throttle_step, throttle0 + spec.throttle_step)):
        rows += level_run(bench, spec, throttle, amplitudes, (xo0, xi0), index)
    for row in rows:
        report(f"level {row['amplitude'] * 1e3:.4g} mA, throttle {row['throttle'] * 1e6:.4g} uA:"
               f" {row['resistance']:.4g} ohm, hold {row['hold']:.4g} V,"
               f" XO {row['swing']:.4g} V, core {row['core'] * 1e3:.4g} mA")
    x = [row["amplitude"] for row in rows]
    y = [row["throttle"] for row in rows]
    fits = {key: bilinear(x, y, [row[key] for row in rows])
            for key in ("resistance", "reactance", "hold", "out", "thr", "gate", "xo", "xi", "swing", "core")}

    # Balance, with the loop's static transfer at the guess and again at the balance
    transfer = small_run(bench, spec, throttle0, evaluate(fits["hold"], amplitude0, throttle0), "small_0")
    amplitude, throttle = solve_balance(fits["resistance"], fits["hold"], transfer, spec.r1,
                                        (amplitude0, throttle0))
    hold = evaluate(fits["hold"], amplitude, throttle)
    transfer = small_run(bench, spec, throttle, hold, "small_1")
    amplitude, throttle = solve_balance(fits["resistance"], fits["hold"], transfer, spec.r1,
                                        (amplitude, throttle))
    hold = evaluate(fits["hold"], amplitude, throttle)
    report(f"model balance: {amplitude * 1e3:.4g} mA at throttle {throttle * 1e6:.4g} uA,"
           f" hold {hold:.4g} V")

    # Envelope loop
    s = 2j * np.pi * FREQUENCY
    gate = -response(bench.read("gate.raw"), "i(vloop)", FREQUENCY)
    impedance = response(bench.read("hold.raw"), "v(xdut.xloop.hold)", FREQUENCY)
    mirror = response(bench.read("mirror.raw"), "v(xi)", FREQUENCY)
    r_amplitude, r_throttle = gradient(fits["resistance"], amplitude, throttle)
    h_amplitude, h_throttle = gradient(fits["hold"], amplitude, throttle)
    envelope = envelope_response(s, amplitude, r_amplitude, r_throttle, spec.l1)
    gain = loop_gain(FREQUENCY, gate, impedance / impedance[0], mirror / mirror[0],
                     h_throttle, h_amplitude, envelope)
    margin, unity, low_gain = margins(FREQUENCY, gain, report, "envelope loop")
    held_margin, held_unity, _ = margins(
        FREQUENCY, loop_gain(FREQUENCY, gate, impedance / impedance[0], mirror / mirror[0],
                             h_throttle, 0, 0), report, "loop with the motional current held")
    with open(bench.folder / "loop.csv", "w") as table:
        table.write("frequency_hz,gain_db,phase_deg\n")
        for f, g in zip(FREQUENCY, gain):
            table.write(f"{f:.6g},{20 * math.log10(abs(g)):.6g},{math.degrees(np.angle(g)):.6g}\n")
    settle = None
    if margin > 0:
        times, step = closed_loop_step(FREQUENCY, gain, unity or corner_frequency(FREQUENCY, gain))
        settle = settling_time(times, step)
        with open(bench.folder / "step.csv", "w") as table:
            table.write("time_s,amplitude\n")
            shown = np.flatnonzero(times <= 3 * settle)
            for t, y in zip(times[shown][::max(len(shown) // 500, 1)], step[shown][::max(len(shown) // 500, 1)]):
                table.write(f"{t:.6g},{y:.6g}\n")
    else:
        report("the envelope loop has no phase margin, so it does not settle and no step is given")

    # Frequency against supply and temperature, and start-up
    reactance = evaluate(fits["reactance"], amplitude, throttle)
    pulling = pulling_ppm(spec.c1, port_capacitance(spec.f0, reactance))
    slope = gradient(fits["core"], amplitude, throttle)[1]
    low, high, nominal = port_sweep(bench, spec, throttle, slope, (2.25, 2.75, bench.supply), None, "port_supply")
    cold, = port_sweep(bench, spec, throttle, slope, (bench.supply,), -40, "port_cold")
    hot, = port_sweep(bench, spec, throttle, slope, (bench.supply,), 125, "port_hot")
    def ppm(x):
        return pulling_ppm(spec.c1, port_capacitance(spec.f0, x))
    report(f"pulling at the balance {pulling:.4g} ppm, small-signal twin {ppm(nominal):.4g} ppm")
    pushing = abs(ppm(high) - ppm(low))
    over_temperature = [ppm(cold), ppm(nominal), ppm(hot)]
    small_margin = -port_impedance(bench.read("startup.raw"), spec.f0).real / spec.r1
    startup = startup_time(small_margin, spec.r1, spec.l1, amplitude, bench.temperature)

    settling = "does not settle" if settle is None else f"settles in {settle * 1e6:.4g} us"
    report(f"model loop: phase margin {margin:.4g} deg at {(unity or 0) / 1e3:.4g} kHz, {settling};"
           f" pushing {pushing:.3g} ppm, over temperature"
           f" {max(over_temperature) - min(over_temperature):.3g} ppm; small-signal margin"
           f" {small_margin:.4g}, start-up {startup * 1e6:.4g} us")

    # Transistors' own balance either side of the model's
    presets = {key: evaluate(fits[key], amplitude, throttle) for key in ("xo", "xi", "hold", "out", "thr", "gate")}
    levels, resistances = check_run(bench, spec, (amplitude / 1.15, amplitude / 0.85), presets)
    report(f"check levels {levels[0] * 1e3:.4g} mA: {resistances[0]:.4g} ohm,"
           f" {levels[1] * 1e3:.4g} mA: {resistances[1]:.4g} ohm")
    error, transistors, bracketed = amplitude_error(levels, resistances, spec.r1, amplitude)
    if not bracketed:
        report("the check levels do not bracket the transistors' balance, so the error is an"
               " extrapolation and at least 15%")

    figures = [
        f"amp_ma = {amplitude * 1e3:.6g}",
        f"xo_swing_v = {evaluate(fits['swing'], amplitude, throttle):.6g}",
        f"throttle_ua = {throttle * 1e6:.6g}",
        f"amp_transistors_ma = {transistors * 1e3:.6g}",
        f"amp_error_pct = {error:.6g}",
        f"loop_pm_deg = {margin:.6g}",
        *([f"unity_khz = {unity / 1e3:.6g}"] if unity else []),
        f"loop_gain_db = {low_gain:.6g}",
        f"held_pm_deg = {held_margin:.6g}",
        *([f"held_unity_khz = {held_unity / 1e3:.6g}"] if held_unity else []),
        f"envelope_pole_hz = {envelope_pole(amplitude, r_amplitude, spec.l1) / (2 * math.pi):.6g}",
        *([f"settle_us = {settle * 1e6:.6g}"] if settle is not None else []),
        f"pulling_ppm = {pulling:.6g}",
        f"pushing_ppm = {pushing:.6g}",
        f"pulling_temp_ppm = {max(over_temperature) - min(over_temperature):.6g}",
        f"margin_small = {small_margin:.6g}",
        f"startup_us = {startup * 1e6:.6g}",
    ]

    # Jitter, range A only
    if spec.name == "a":
        folder = bench.folder / "noise"
        try:
            jitter.run(bench.header, bench.netlist_path, folder)
            figures.append(f"jitter_ps = {jitter.estimate(folder, spec.f0, amplitude) * 1e12:.6g}")
        except jitter.JitterError as error:
            raise ModelError(str(error)) from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.model", description=__doc__)
    parser.add_argument("range", choices=sorted(RANGES))
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        sys.exit(f"kusxo.model: {error.args[0]} is not set")
    except OSError as error:
        sys.exit(f"kusxo.model: cannot read {error.filename} ({error.strerror})")
    bench = Bench(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "tt"),
                  float(os.environ.get("SIGNOFF_TEMP", "27")), float(os.environ.get("SIGNOFF_VDD", "2.5")))
    bench.netlist_path = os.environ["SIGNOFF_NETLIST"]
    try:
        lines = characterise(bench, RANGES[args.range], print)
    except (ModelError, MeasureError, RawFileError, loopgain.LoopGainError) as error:
        sys.exit(f"kusxo.model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
