"""Envelope model of the oscillator: balance amplitude, envelope-loop stability, frequency and start-up.

The resonator's motional current is a slowly varying sine of amplitude I. The
circuit is characterised with its amplitude loop cut at THR, so the balance is
where the port resistance equals -R1 and the loop's own throttle current equals
the throttle current that the bias block was given. Around that balance the
loop is linear, and its gain follows from the cut blocks' AC responses and the
resonator's envelope equation. The port reactance at the balance gives the
pulling, and in range A the same grid and balance at both supply ends and
both temperature ends give the pushing and the spread over temperature.
`python3 -m kusxo.model a|b` runs the block simulations at signoff's corner,
then the transistors' own closed-loop balance for comparison, and prints the
figures. With --closed it holds the whole macro either side of each balance
instead and prints the frequency figures of both.
"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from kusxo import jitter, kit, loopgain, measure, rawfile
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
    points: int = 50
    frequency_conditions: bool = False
    # How the balance moves off the corner's: the motional current's log per volt
    # and per kelvin, the throttle current per volt and per kelvin
    condition_moves: tuple = (0.0, 0.0, 0.0, 0.0)


# Starting points are the model's balances in the CI run of 6b49f0c and the pin
# means of the balance decks (extracted core).
RANGES = {
    "a": Range(
        name="a", f0=100.256e6, r1=18.3, l1=2.1e-3, c1=1.2e-15,
        include="benches/model_range_a.inc",
        guesses={
            "tt": (2.123e-3, 42.5e-6, 0.678, 0.669),
            "slow_hot": (2.566e-3, 37.4e-6, 0.608, 0.570),
            "slow_cold": (2.267e-3, 39.7e-6, 0.748, 0.737),
            "fast_cold": (1.759e-3, 47.2e-6, 0.747, 0.744),
        },
        amplitude_step=0.06, throttle_step=1.0e-6,
        level_time=1.5e-6, window=0.3e-6, check_time=(2.2e-6, 2.2e-6),
        frequency_conditions=True,
        # fitted to the condition balances of the CI run of d270450 (all four
        # corners), which they give within 0.6% and 0.5 uA
        condition_moves=(0.05, 0.000757, 3.2e-6, -14.5e-9),
    ),
    "b": Range(
        name="b", f0=305.28e6, r1=10.9, l1=90.6e-6, c1=3.0e-15,
        include="benches/model_range_b.inc",
        guesses={
            "tt": (7.319e-3, 70.9e-6, 0.756, 0.701),
            "slow_hot": (8.063e-3, 46.8e-6, 0.859, 0.630),
            "slow_cold": (7.349e-3, 60.2e-6, 0.832, 0.773),
            "fast_cold": (6.506e-3, 92.2e-6, 0.763, 0.751),
        },
        amplitude_step=0.06, throttle_step=4e-6,
        level_time=0.5e-6, window=0.2e-6, check_time=(1.0e-6, 1.2e-6),
    ),
}


GUESS_TEMPERATURES = {"tt": 27, "slow_hot": 125, "slow_cold": -40, "fast_cold": -40}


def starting_point(spec, corner, temperature):
    """The corner's own guess, or else tt's motional current and throttle with the pins of
    the sign-off corner nearest in temperature, because the pins follow VBE."""
    if corner in spec.guesses:
        return spec.guesses[corner]
    nearest = min(GUESS_TEMPERATURES, key=lambda name: abs(GUESS_TEMPERATURES[name] - temperature))
    return spec.guesses["tt"][:2] + spec.guesses[nearest][2:]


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
        self.operating = None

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

    def prepare(self):
        """The cut top cells and the loop cut at the OTA's detector input, for the block runs."""
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "open.spice").write_text(top_cell())
        (self.folder / "open_levels.spice").write_text(top_cell(buffer=False))
        self.loop_netlist = loopgain.split(self.netlist, "kusxo_loop", "Xm1", "hold", "hold_gate")

    def condition(self, name, supply, temperature):
        """The same corner at another supply and temperature, in a folder of its own."""
        header, temperatures = re.subn(r"(?im)^\.temp\s+\S+$", f".temp {temperature:g}", self.header)
        header, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+$", f".param vdd={supply:g}", header)
        if temperatures != 1 or supplies != 1:
            raise ModelError(f"the corner's header holds {temperatures} .temp and {supplies} vdd lines, not one each")
        other = Bench(self.folder / name, header, self.netlist, self.corner, temperature, supply)
        other.netlist_path = self.netlist_path
        other.prepare()
        return other


def top_cell(cut=True, buffer=True):
    """The top cell, cut at the loop's THR and the bias block's core output, or closed as built.

    Without buffer, the buffer instance gives way to its load on the macro.
    """
    text = (ROOT / "cells" / "kusxo.spice").read_text()
    if cut:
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
    tstep = 1 / (spec.f0 * spec.points)
    lines = [
        f".param throttle={throttle:.9g} lower={amplitudes[0]:.9g} upper={amplitudes[1]:.9g}",
        f".param tupper={tupper:.12g} xo0={presets[0]:.6g} xi0={presets[1]:.6g}",
        f".csparam tstep={tstep:.9g}",
        f".csparam tstop={2 * tupper:.12g}",
    ]
    bench.run("model_levels.sp", setting(spec, lines), name=f"levels_{index}")
    raw = bench.folder / f"levels_{index}.raw"
    (bench.folder / "levels.raw").replace(raw)
    return level_rows(rawfile.read(raw), spec, throttle, tupper)


def level_rows(plot, spec, throttle, tupper):
    """Port figures and mean levels over the last window of each level of a level run."""
    port = plot["v(xi)"] - plot["v(xo)"]
    rows = []
    for stop in (tupper, 2 * tupper):
        amplitude, impedance = port_figures(plot.scale, port, plot["i(vport)"], spec.f0,
                                            stop - spec.window, stop)
        span = measure.window(plot.scale, stop - spec.window, stop)
        t = plot.scale[span]
        rows.append(dict(
            amplitude=amplitude, throttle=throttle, resistance=impedance.real, reactance=impedance.imag,
            hold=measure.mean(t, plot["v(xdut.xloop.hold)"][span]),
            out=measure.mean(t, plot["v(xdut.xloop.out)"][span]),
            thr=measure.mean(t, plot["v(xdut.thr)"][span]),
            gate=measure.mean(t, plot["v(xdut.xbias.gate)"][span]),
            xo=measure.mean(t, plot["v(xo)"][span]),
            xi=measure.mean(t, plot["v(xi)"][span]),
            swing=abs(phasor(plot.scale, plot["v(xo)"], spec.f0, stop - spec.window, stop)),
            returned=-measure.mean(t, plot["i(vloop)"][span]),
            core=measure.mean(t, plot["i(vcore)"][span]),
        ))
    return rows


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


# Gate levels about the hold level. At 2.75 V and 125 C on the slow process the
# operating point 30 mV under the hold level failed in the core's Q1 (27.5 mV
# solved), so the points reach 20 mV either side.
TRANSFER_STEPS = (-0.02, -0.01, 0.0, 0.01, 0.02)


def transfer_curve(plots):
    """The loop's throttle current against its detector-side gate level, from operating
    points, a level given twice counted once."""
    found = {}
    for plot in plots:
        for level, current in zip(plot["v(xdut.xloop.hold_gate)"], plot["i(vloop)"]):
            found[round(float(level), 9)] = -float(current)
    if len(found) != len(TRANSFER_STEPS):
        raise ModelError(f"the transfer runs hold {len(found)} distinct points, not {len(TRANSFER_STEPS)}")
    level, returned = np.array(sorted(found.items())).T
    # linear past the ends, so that Newton's method sees a slope there too
    def transfer(v):
        if v < level[0]:
            return float(returned[0] + (v - level[0]) * (returned[1] - returned[0]) / (level[1] - level[0]))
        if v > level[-1]:
            return float(returned[-1] + (v - level[-1]) * (returned[-1] - returned[-2]) / (level[-1] - level[-2]))
        return float(np.interp(v, level, returned))
    return transfer


# Solver settings of the small runs. With the bank's hold resistors, at 125 C one
# operating point or another turned Q1's thermal node to NaN with the Sparse
# solver, and no single setting solved every point: KLU, noopiter, no nodeset
# and gmin 1e-12 each solved some decks and failed others, and so did DC sweeps
# of the gate (dev runs of the kept decks at slow_hot_high, fast_hot_high and
# fast_cold's 125 C condition). Where two settings solved the same point they
# agreed to 1e-8. A small run therefore runs whole with the first setting, and
# after a failure runs each operating point and AC run on its own, each with
# the first setting that solves it.
SOLVER_LADDER = (
    (".options gmin=1e-10 rshunt=1e12", True),
    (".options gmin=1e-10 rshunt=1e12 klu", True),
    (".options gmin=1e-10 rshunt=1e12 noopiter", True),
    (".options gmin=1e-10 rshunt=1e12", False),
    (".options gmin=1e-12 rshunt=1e12", True),
)

# Parts of model_small.sp run on their own: one operating point, then the AC runs
PART_POINT = 1
PART_AC = {"gate": 2, "hold": 3, "mirror": 4}
PART_STARTUP = 5
PART_POINTS = 6
SMALL_RAWS = ("pins", "transfer", "gate", "hold", "mirror", "startup")


def small_setting(throttle, hold, start, startup, part, options, nodeset):
    lines = [
        options,
        f".param throttle={throttle:.6g} hold={hold:.6g}",
        f".csparam startup={int(startup)}",
        f".csparam part={part}",
    ] + [f".csparam hold_{k + 1}={hold + step:.6g}" for k, step in enumerate(TRANSFER_STEPS)]
    if nodeset:
        lines.append(f".nodeset v(xo)={start[0]:.4g} v(xi)={start[1]:.4g}")
    return lines


def small_attempt(bench, spec, lines, name, wanted):
    """One run of model_small.sp; the raw files that it must write are read back."""
    for raw in SMALL_RAWS:
        (bench.folder / f"{raw}.raw").unlink(missing_ok=True)
    bench.run("model_small.sp", setting(spec, lines), bench.loop_netlist, name=name)
    return {raw: rawfile.read_all(bench.folder / f"{raw}.raw") for raw in wanted}


def keep_failed(bench, name, suffix, note):
    """Keep a failed run's log beside the retries, and note the retry on stderr.

    The note leaves out ngspice's own words, so that the bench's log reads as a
    retry and not as a failed simulation.
    """
    kept = bench.folder / f"{name}_{suffix}.log"
    if (bench.folder / f"{name}.log").exists():
        (bench.folder / f"{name}.log").replace(kept)
    print(f"{bench.folder.name} {name}: {note} ({kept.name})", file=sys.stderr)


def small_part(bench, spec, throttle, hold, start, part, name, wanted, ladder, failures):
    """One part with the first setting of the ladder that solves it."""
    for options, nodeset in ladder:
        lines = small_setting(throttle, hold, start, False, part, options, nodeset)
        try:
            return small_attempt(bench, spec, lines, name, wanted)
        except (ModelError, RawFileError, KeyError) as error:
            label = f"{options}{'' if nodeset else ', no nodeset'}"
            failures.append(f"{name} with {label}: {error}")
            keep_failed(bench, name, f"setting{len(failures)}", f"'{label}' did not solve, next setting")
    raise ModelError(f"{name}: no solver setting solved it: " + "; ".join(failures))


def small_run(bench, spec, throttle, hold, guess, name, startup=False, ladder=SOLVER_LADDER, ac=True):
    """Operating points and AC runs of the cut loop, or without ac its operating points alone.

    XO and XI start from a nodeset at the bench's last operating point, or at
    guess before its first. In range B at 2.75 V and 125 C on the slow process
    every operating point failed from zero, and in range A there one failed
    from the pins' oscillating means, 0.09 V under their operating point.
    The run goes whole with the ladder's first setting, and part by part
    after a failure (SOLVER_LADDER).
    """
    start = bench.operating or guess
    wanted = ["pins", "transfer", *(PART_AC if ac else ())] + (["startup"] if startup else [])
    options, nodeset = ladder[0]
    failures = []
    whole = 0 if ac or startup else PART_POINTS
    try:
        plots = small_attempt(bench, spec, small_setting(throttle, hold, start, startup, whole, options, nodeset),
                              name, wanted)
        transfer = transfer_curve(plots["transfer"])
    except (ModelError, RawFileError, KeyError) as error:
        failures.append(f"{name}: {error}")
        keep_failed(bench, name, "whole", "the whole run did not solve, part by part next")
    else:
        pins = plots["pins"][-1]
        bench.operating = (float(pins["v(xo)"][0]), float(pins["v(xi)"][0]))
        return transfer

    # part by part, the raw files kept under the names that the whole run writes
    points = []
    for k, step in enumerate(TRANSFER_STEPS):
        part = small_part(bench, spec, throttle, hold + step, start, PART_POINT, f"{name}_point{k + 1}",
                          ["pins", "transfer"], ladder, failures)
        points += part["transfer"]
        if step == 0:
            pins = part["pins"][-1]
    parts = dict(PART_AC if ac else {}, **({"startup": PART_STARTUP} if startup else {}))
    for raw, number in parts.items():
        small_part(bench, spec, throttle, hold, start, number, f"{name}_{raw}", [raw], ladder, failures)
        (bench.folder / f"{raw}.raw").replace(bench.folder / f"{raw}_part.raw")
    for raw in parts:
        (bench.folder / f"{raw}_part.raw").replace(bench.folder / f"{raw}.raw")
    bench.operating = (float(pins["v(xo)"][0]), float(pins["v(xi)"][0]))
    return transfer_curve(points)


# Band-gap starting guess for runs that carry the whole buffer. With the held
# nodes preset, Newton from zero missed its operating point at one mismatch draw
# of balance_a (tt).
BANDGAP_NODESET = (".nodeset v(xdut.xbuf.vbg)=1.1 v(xdut.xbuf.bg_a)=0.72"
                   " v(xdut.xbuf.bg_b)=0.76 v(xdut.xbuf.flat)=0.266")


def held_run(bench, spec, levels, holds, presets, buffer, name):
    """The macro closed as built, with the motional current held at two levels in turn.

    Returns the time, the port voltage and current, and the end of each level.
    """
    tupper = math.ceil(holds[0] * spec.f0) / spec.f0
    tstop = tupper + math.ceil(holds[1] * spec.f0) / spec.f0
    tstep = 1 / (spec.f0 * spec.points)
    lines = [
        f".param lower={levels[0]:.9g} upper={levels[1]:.9g} tupper={tupper:.12g}",
        ".param " + " ".join(f"{key}0={value:.6g}" for key, value in presets.items()),
        f".csparam tstep={tstep:.9g}",
        f".csparam tstop={tstop:.12g}",
    ]
    if buffer:
        lines.append(BANDGAP_NODESET)
    (bench.folder / "closed.spice").write_text(top_cell(cut=False, buffer=buffer))
    bench.run("model_check.sp", setting(spec, lines), name=name)
    raw = bench.folder / f"{name}.raw"
    (bench.folder / "check.raw").replace(raw)
    plot = rawfile.read(raw)
    return plot.scale, plot["v(xi)"] - plot["v(xo)"], plot["i(vport)"], (tupper, tstop)


def phasor(t, v, frequency, start, stop):
    """Complex amplitude A e^(j phi) of the component A cos(w t + phi) over whole cycles ending at stop.

    The window is cut to whole cycles, with its ends interpolated between
    samples. Taking the samples nearest to the ends instead left up to one time
    step of a cycle over, which moved a 10-cycle reading by 0.2%. An end up to a
    hundredth of a cycle past the record is taken at the record's end, because
    ngspice writes the last time point rounded to six digits.
    """
    if len(t) < 2:
        raise MeasureError(f"the record holds {len(t)} time points")
    slack = 0.01 / frequency
    count = math.floor((stop - start) * frequency * (1 + 1e-9))
    if count < 1 or start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"no whole cycle of {frequency:g} Hz between {start:g} s and {stop:g} s"
                           f" in a record of {t[0]:g} to {t[-1]:g} s")
    stop = min(stop, t[-1])
    start = stop - count / frequency
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    product = values * np.exp(-2j * np.pi * frequency * times)
    return np.sum((product[1:] + product[:-1]) * np.diff(times)) / (stop - start)


def port_figures(t, voltage, current, frequency, start, stop):
    """Current amplitude and port impedance at the drive frequency over whole cycles."""
    current_phasor = phasor(t, current, frequency, start, stop)
    if abs(current_phasor) == 0:
        raise MeasureError("the port current is zero")
    return abs(current_phasor), phasor(t, voltage, frequency, start, stop) / current_phasor


def check_run(bench, spec, levels, presets):
    """Port figures over the last window of each level and over the window before it."""
    t, port, current, stops = held_run(bench, spec, levels, spec.check_time, presets, False, "check")
    return [[port_figures(t, port, current, spec.f0, stop - (k + 1) * spec.window, stop - k * spec.window)
             for stop in stops] for k in (0, 1)]


def balance_drift(last, earlier, r1, model):
    """Change of the transistors' balance between the last two windows of the check, in percent."""
    now = amplitude_error([row[0] for row in last], [row[1].real for row in last], r1, model)[1]
    before = amplitude_error([row[0] for row in earlier], [row[1].real for row in earlier], r1, model)[1]
    return abs(now - before) / abs(now) * 100


@dataclass
class Balance:
    """The cut loop's fits over a level grid and the balance that they give."""
    amplitude: float
    throttle: float
    fits: dict
    bench: object = None

    def value(self, key):
        return evaluate(self.fits[key], self.amplitude, self.throttle)

    def pulling(self, spec):
        return pulling_ppm(spec.c1, port_capacitance(spec.f0, self.value("reactance")))


FITTED = ("resistance", "reactance", "hold", "out", "thr", "gate", "xo", "xi", "swing", "core")


def find_balance(bench, spec, center, pins, report, label="", startup=False, tolerance=1.5, ac=True,
                 slopes=None, transfer=None):
    """Level runs on a grid around center (motional current, throttle), and the balance there.

    With slopes (another balance's fits), the grid is one row at the centre's
    throttle, and the throttle slopes come from those fits (row_fits). A given
    transfer stands in for the first grid's small run at its centre.

    A balance more than tolerance grid steps from the centre in either axis is
    taken as the centre of another grid, at most 3 steps away in each axis,
    because the bilinear fits hold only near their grid. A balance still off its
    grid after three grids fails the run.
    """
    for attempt in range(3):
        balance = grid_balance(bench, spec, center, pins, report, label, f"grid{attempt}_" if attempt else "",
                               startup, ac, slopes, None if attempt else transfer)
        amplitude_steps = (balance.amplitude / center[0] - 1) / spec.amplitude_step
        throttle_steps = (balance.throttle - center[1]) / spec.throttle_step
        if max(abs(amplitude_steps), abs(throttle_steps)) <= tolerance:
            return balance
        report(f"{label}the balance lies {amplitude_steps:+.3g} amplitude and {throttle_steps:+.3g} throttle"
               " steps from the grid's centre")
        center = (center[0] * (1 + spec.amplitude_step * max(-3, min(3, amplitude_steps))),
                  center[1] + spec.throttle_step * max(-3, min(3, throttle_steps)))
        pins = (balance.value("xo"), balance.value("xi"))
    raise ModelError(f"{label}no balance within {tolerance:g} steps of any of three level grids")


def row_fits(rows, throttle, slopes):
    """Fits a + b x + c y + d x y from one row of two levels at one throttle y0: the
    line through the two levels at y0, with the throttle slope c + d x of slopes."""
    fits = {}
    for key in FITTED:
        (x0, v0), (x1, v1) = [(row["amplitude"], row[key]) for row in rows]
        per_amplitude = (v1 - v0) / (x1 - x0)
        _, _, per_throttle, cross = slopes[key]
        fits[key] = np.array([v0 - per_amplitude * x0 - per_throttle * throttle,
                              per_amplitude - cross * throttle, per_throttle, cross])
    return fits


def grid_balance(bench, spec, center, pins, report, label, prefix, startup=False, ac=True, slopes=None,
                 transfer=None):
    """One level grid and its balance. The loop's static transfer is taken at the
    grid's centre and again at the first balance, and the balance is solved once more
    on it. With ac, the last run also gives the loop blocks' AC responses, and with
    startup the start-up margin (startup.raw). With slopes, the grid is one row at
    the centre's throttle (row_fits). A given transfer stands in for the first
    small run, which only places the second."""
    amplitude0, throttle0 = center
    amplitudes = (amplitude0 * (1 - spec.amplitude_step), amplitude0 * (1 + spec.amplitude_step))
    throttles = (throttle0,) if slopes else (throttle0 - spec.throttle_step, throttle0 + spec.throttle_step)
    rows = []
    for index, throttle in enumerate(throttles):
        rows += level_run(bench, spec, throttle, amplitudes, pins, f"{prefix}{index}")
    for row in rows:
        report(f"{label}level {row['amplitude'] * 1e3:.4g} mA, throttle {row['throttle'] * 1e6:.4g} uA:"
               f" {row['resistance']:.4g} {row['reactance']:+.4g}j ohm, hold {row['hold']:.4g} V,"
               f" XO {row['swing']:.4g} V, core {row['core'] * 1e3:.4g} mA")
    if slopes:
        fits = row_fits(rows, throttle0, slopes)
    else:
        x = [row["amplitude"] for row in rows]
        y = [row["throttle"] for row in rows]
        fits = {key: bilinear(x, y, [row[key] for row in rows]) for key in FITTED}

    if transfer is None:
        transfer = small_run(bench, spec, throttle0, evaluate(fits["hold"], amplitude0, throttle0), pins,
                             f"{prefix}small_0", ac=False)
    amplitude, throttle = solve_balance(fits["resistance"], fits["hold"], transfer, spec.r1, center)
    transfer = small_run(bench, spec, throttle, evaluate(fits["hold"], amplitude, throttle),
                         (evaluate(fits["xo"], amplitude, throttle), evaluate(fits["xi"], amplitude, throttle)),
                         f"{prefix}small_1", startup, ac=ac)
    amplitude, throttle = solve_balance(fits["resistance"], fits["hold"], transfer, spec.r1,
                                        (amplitude, throttle))
    balance = Balance(amplitude, throttle, fits, bench)
    report(f"{label}balance {amplitude * 1e3:.4g} mA at throttle {throttle * 1e6:.4g} uA,"
           f" hold {balance.value('hold'):.4g} V, {balance.value('reactance'):.5g} ohm,"
           f" pulling {balance.pulling(spec):.5g} ppm")
    return balance


# Largest distance in grid steps between a corner's balance and its grid's centre
CORNER_TOLERANCE = 0.5

# Largest distance in steps between a condition's balance and its row. The row
# borrows the corner's throttle slopes, whose error grows with that distance;
# the conditions of the CI run of cfd6acb and of the range runs lay within 0.44
# throttle and 0.23 amplitude steps of their rows.
CONDITION_TOLERANCE = 0.5

# Operating range ends, by the names that the figures carry
SUPPLIES = {"low": 2.25, "high": 2.75}
TEMPERATURES = {"cold": -40, "hot": 125}


def condition_center(spec, corner, supply, temperature):
    """The corner's balance moved to another supply and temperature by the range's
    condition_moves: the motional current by a factor, the throttle by a sum."""
    per_volt, per_kelvin, throttle_per_volt, throttle_per_kelvin = spec.condition_moves
    volts, kelvins = supply - corner.bench.supply, temperature - corner.bench.temperature
    return (corner.amplitude * math.exp(per_volt * volts + per_kelvin * kelvins),
            corner.throttle + throttle_per_volt * volts + throttle_per_kelvin * kelvins)


def frequency_conditions(bench, spec, corner, report):
    """Balances at both supply ends (corner temperature) and both temperature ends (corner supply).

    Each condition, the corner's own among them, runs one level row, so that its
    reactance comes from its own large-signal balance. The row's two levels sit at
    the corner's balance moved to the condition (condition_center), and the throttle
    slopes come from the corner's grid, and a balance more than half a step from its
    row runs another row around it. All the pullings that the pushing and the spread
    compare come from such rows: a row read about 0.02 ohm off the two-row grids at
    every condition (0.005 to 0.010 ppm), which cancels between rows but not between
    a row and a grid (dev runs, doc/failures.md, CI time). A condition that is the
    corner itself takes the corner's row. The runs leave out the AC runs, which only
    the corner's grid uses, and the pins run, at the row's throttle and the corner's
    hold level, stands in for the first small run. The pins start at the corner's
    means moved by the change of their operating point, because a level run that
    starts 0.15 V off (125 C to -40 C) still rang after 1.5 us and put the balance
    ten throttle steps away.
    """
    pins = (corner.value("xo"), corner.value("xi"))
    reference = corner.bench.operating
    conditions = [(name, supply, bench.temperature) for name, supply in SUPPLIES.items()]
    conditions += [(name, bench.supply, temperature) for name, temperature in TEMPERATURES.items()]
    balances, found = {}, {}
    for name, supply, temperature in [("corner", bench.supply, bench.temperature)] + conditions:
        same = [key for key in found if math.isclose(key[0], supply) and math.isclose(key[1], temperature)]
        if same:
            balances[name] = found[same[0]]
            continue
        other = bench.condition(name, supply, temperature)
        other.operating = reference
        center = condition_center(spec, corner, supply, temperature)
        transfer = small_run(other, spec, center[1], corner.value("hold"), pins, "pins", ac=False)
        moved = [pin + now - before for pin, now, before in zip(pins, other.operating, reference)]
        balances[name] = found[(supply, temperature)] = find_balance(
            other, spec, center, moved, report, f"{supply:g} V, {temperature:g} C: ",
            tolerance=CONDITION_TOLERANCE, ac=False, slopes=corner.fits, transfer=transfer)
    return balances



def pushing_and_spread(pullings):
    """Pushing (high supply less low) and the spread of the pulling over the corner and both
    temperature ends, from the pulling at each condition."""
    over_temperature = [pullings[name] for name in ("corner", *TEMPERATURES)]
    return pullings["high"] - pullings["low"], max(over_temperature) - min(over_temperature)


def frequency_figures(spec, corner, balances):
    """Pulling at the corner's balance and, where the conditions ran, at each of them
    (the corner's own condition row among them), with the pushing over the supply and
    the spread over temperature."""
    figures = [f"pulling_ppm = {corner.pulling(spec):.6g}"]
    if not balances:
        return figures
    for name, balance in balances.items():
        figures += [f"amp_{name}_ma = {balance.amplitude * 1e3:.6g}",
                    f"pulling_{name}_ppm = {balance.pulling(spec):.6g}"]
    pushing, spread = pushing_and_spread({name: balance.pulling(spec) for name, balance in balances.items()})
    return figures + [f"pushing_ppm = {abs(pushing):.6g}", f"pulling_temp_ppm = {spread:.6g}"]


# Closed-loop reference for the frequency figures

# Levels 1.5% either side of the model's balance, held 6 us and read over their
# last 1.6 us. With presets from the model the loop rings for about 3 us, and
# the last 1.6 us average what is left of the ring (range A, tt, dev runs).
CLOSED_SPREAD = 0.015
CLOSED_HOLD = 6e-6
CLOSED_WINDOW = 1.6e-6
PRESETS = ("xo", "xi", "hold", "out", "thr", "gate")


def closed_balance(figures, r1):
    """Motional current and port reactance where the port resistance is -R1, interpolated
    between two held levels given as (current amplitude, impedance)."""
    (low, z_low), (high, z_high) = figures
    if z_low.real == z_high.real:
        raise ModelError("the port resistance is the same at both closed-loop levels")
    weight = (-r1 - z_low.real) / (z_high.real - z_low.real)
    return low + weight * (high - low), z_low.imag + weight * (z_high.imag - z_low.imag)


def closed_pair(spec, balance, report, label):
    """The whole macro, buffer included, held either side of a model balance, at the level runs' step."""
    bench = balance.bench
    levels = (balance.amplitude * (1 - CLOSED_SPREAD), balance.amplitude * (1 + CLOSED_SPREAD))
    presets = {key: balance.value(key) for key in PRESETS}
    t, port, current, stops = held_run(bench, spec, levels, (CLOSED_HOLD, CLOSED_HOLD), presets, True, "closed")
    figures = [port_figures(t, port, current, spec.f0, stop - CLOSED_WINDOW, stop) for stop in stops]
    for amplitude, impedance in figures:
        report(f"{label}closed loop at {amplitude * 1e3:.4g} mA: {impedance.real:.4g}"
               f" {impedance.imag:+.5g}j ohm")
    if (figures[0][1].real + spec.r1) * (figures[1][1].real + spec.r1) > 0:
        report(f"{label}the closed-loop levels do not bracket -R1, so the reference is extrapolated")
    return closed_balance(figures, spec.r1)


def closed_reference(bench, spec, report):
    """The model's frequency figures against closed-loop pairs at the corner and each condition."""
    amplitude0, throttle0, xo0, xi0 = starting_point(spec, bench.corner, bench.temperature)
    bench.prepare()
    corner = find_balance(bench, spec, (amplitude0, throttle0), (xo0, xi0), report)
    balances = frequency_conditions(bench, spec, corner, report)
    model, closed, figures = {}, {}, []
    for name, balance in balances.items():
        model[name] = balance.pulling(spec)
        if balance is balances["corner"] and name != "corner":
            closed[name] = closed["corner"]
            continue
        amplitude, reactance = closed_pair(spec, balance, report, f"{balance.bench.supply:g} V,"
                                           f" {balance.bench.temperature:g} C: ")
        closed[name] = pulling_ppm(spec.c1, port_capacitance(spec.f0, reactance))
        figures += [f"amp_{name}_ma = {balance.amplitude * 1e3:.6g}",
                    f"closed_amp_{name}_ma = {amplitude * 1e3:.6g}",
                    f"pulling_{name}_ppm = {model[name]:.6g}",
                    f"closed_pulling_{name}_ppm = {closed[name]:.6g}"]
    pushing, spread = pushing_and_spread(model)
    closed_pushing, closed_spread = pushing_and_spread(closed)
    return figures + [
        f"pushing_ppm = {abs(pushing):.6g}",
        f"closed_pushing_ppm = {abs(closed_pushing):.6g}",
        f"pushing_diff_ppm = {abs(pushing - closed_pushing):.6g}",
        f"pulling_temp_ppm = {spread:.6g}",
        f"closed_pulling_temp_ppm = {closed_spread:.6g}",
        f"pulling_temp_diff_ppm = {abs(spread - closed_spread):.6g}",
    ]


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
    amplitude0, throttle0, xo0, xi0 = starting_point(spec, bench.corner, bench.temperature)
    bench.prepare()

    # Balance from the motional current and throttle grid
    # The loop's gain comes from the fits' slopes, which are secants across the
    # grid, so the corner's grid must sit on its balance. At fast_cold the hold
    # level fell 1.6 mV a uA over a grid 1.5 throttle steps off and 1.9 mV a uA
    # around the balance, and loop_pm_a moved from 59.8 to 50.0 deg.
    corner = find_balance(bench, spec, (amplitude0, throttle0), (xo0, xi0), report, startup=True,
                          tolerance=CORNER_TOLERANCE)
    amplitude, throttle, fits = corner.amplitude, corner.throttle, corner.fits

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

    # Frequency at the balance, against supply and temperature, and start-up
    balances = frequency_conditions(bench, spec, corner, report) if spec.frequency_conditions else {}
    small_margin = -port_impedance(bench.read("startup.raw"), spec.f0).real / spec.r1
    startup = startup_time(small_margin, spec.r1, spec.l1, amplitude, bench.temperature)

    settling = "does not settle" if settle is None else f"settles in {settle * 1e6:.4g} us"
    report(f"model loop: phase margin {margin:.4g} deg at {(unity or 0) / 1e3:.4g} kHz, {settling};"
           f" small-signal margin {small_margin:.4g}, start-up {startup * 1e6:.4g} us")

    # Transistors' own balance either side of the model's
    presets = {key: corner.value(key) for key in PRESETS}
    last, earlier = check_run(bench, spec, (amplitude / 1.15, amplitude / 0.85), presets)
    levels, resistances = [row[0] for row in last], [row[1].real for row in last]
    report(f"check levels {levels[0] * 1e3:.4g} mA: {resistances[0]:.4g} ohm,"
           f" {levels[1] * 1e3:.4g} mA: {resistances[1]:.4g} ohm; one window earlier"
           f" {earlier[0][1].real:.4g} and {earlier[1][1].real:.4g} ohm")
    error, transistors, bracketed = amplitude_error(levels, resistances, spec.r1, amplitude)
    if not bracketed:
        report("the check levels do not bracket the transistors' balance, so the error is an"
               " extrapolation and at least 15%")
    drift = balance_drift(last, earlier, spec.r1, amplitude)

    figures = [
        f"amp_ma = {amplitude * 1e3:.6g}",
        f"xo_swing_v = {evaluate(fits['swing'], amplitude, throttle):.6g}",
        f"throttle_ua = {throttle * 1e6:.6g}",
        f"amp_transistors_ma = {transistors * 1e3:.6g}",
        f"amp_error_pct = {error:.6g}",
        f"check_drift_pct = {drift:.6g}",
        f"loop_pm_deg = {margin:.6g}",
        *([f"unity_khz = {unity / 1e3:.6g}"] if unity else []),
        f"loop_gain_db = {low_gain:.6g}",
        f"held_pm_deg = {held_margin:.6g}",
        *([f"held_unity_khz = {held_unity / 1e3:.6g}"] if held_unity else []),
        f"envelope_pole_hz = {envelope_pole(amplitude, r_amplitude, spec.l1) / (2 * math.pi):.6g}",
        *([f"settle_us = {settle * 1e6:.6g}"] if settle is not None else []),
        *frequency_figures(spec, corner, balances),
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
    parser.add_argument("--closed", action="store_true",
                        help="only the frequency figures, against closed-loop pairs of the whole macro")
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
        spec = RANGES[args.range]
        if args.closed and not spec.frequency_conditions:
            raise ModelError(f"range {args.range} has no frequency conditions to compare")
        lines = (closed_reference if args.closed else characterise)(bench, spec, print)
    except (ModelError, MeasureError, RawFileError, loopgain.LoopGainError) as error:
        sys.exit(f"kusxo.model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
