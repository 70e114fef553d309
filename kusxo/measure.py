"""Waveform measures on transient runs: frequency, swing, duty, pair maximum, settling, mean."""

import argparse
import math
import pathlib
import sys

import numpy as np

from kusxo import cli, rawfile
from kusxo.rawfile import RawFileError


class MeasureError(Exception):
    pass


def window(t, start=None, stop=None):
    """Slice of the samples inside [start, stop]."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    first, last = np.searchsorted(t, start, "left"), np.searchsorted(t, stop, "right")
    if last - first < 2:
        raise MeasureError(f"the window {start:g} s to {stop:g} s holds {max(last - first, 0)} points")
    return slice(first, last)


def mean(t, v, scale=1.0):
    return scale * np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])


# Crossings, interpolated between samples

def crossings(t, v, level, rising=True):
    above = v >= level
    edge = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    k = np.flatnonzero(edge)
    return k, t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycles(t, v, level):
    k, times = crossings(t, v, level)
    if len(times) < 2:
        raise MeasureError("no whole cycle in the window")
    return k, times


# Measures

def frequency(t, v):
    _, rises = cycles(t, v, mean(t, v))
    return (len(rises) - 1) / (rises[-1] - rises[0])


def freq_error_ppm(t, v, nominal):
    return (frequency(t, v) / nominal - 1) * 1e6


def swing(t, v):
    """Mean peak-to-peak over the whole cycles."""
    _, rises = cycles(t, v, mean(t, v))
    bounds = np.searchsorted(t, rises)
    return np.mean([np.ptp(v[a:b]) for a, b in zip(bounds[:-1], bounds[1:])])


def levels(t, v):
    """Mean of the per-cycle highs and of the per-cycle lows."""
    _, rises = cycles(t, v, mean(t, v))
    bounds = np.searchsorted(t, rises)
    spans = list(zip(bounds[:-1], bounds[1:]))
    return np.mean([v[a:b].max() for a, b in spans]), np.mean([v[a:b].min() for a, b in spans])


def harmonics(t, v, reference, count=3):
    """DC, then amplitude and phase (degrees, sine convention) of each harmonic.

    Phases are taken against the reference's fundamental, so that a deck can
    rebuild the waveform as SIN sources whose phase is relative to that node.
    """
    frequency_hz = frequency(t, reference)
    _, rises = cycles(t, reference, mean(t, reference))
    span = window(t, rises[0], rises[-1])
    t, v, reference = t[span], v[span], reference[span]
    omega = 2 * np.pi * frequency_hz

    def fit(signal):
        columns = [np.ones_like(t)]
        for k in range(1, count + 1):
            columns += [np.sin(k * omega * t), np.cos(k * omega * t)]
        coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
        return coefficients

    own, ref = fit(v), fit(reference)
    shift = np.arctan2(ref[2], ref[1])
    rows = [own[0]]
    for k in range(1, count + 1):
        sine, cosine = own[2 * k - 1], own[2 * k]
        phase = np.degrees(np.arctan2(cosine, sine) - k * shift)
        rows += [np.hypot(sine, cosine), (phase + 180) % 360 - 180]
    return rows


def duty(t, a, b):
    """Percentage of the whole cycles during which a - b is positive."""
    difference = a - b
    k_rise, rises = cycles(t, difference, 0.0)
    k_fall, falls = crossings(t, difference, 0.0, rising=False)
    falls = falls[(k_fall > k_rise[0]) & (k_fall < k_rise[-1])]
    return 100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def pair_maximum(vectors, pairs, absolute=False):
    """Largest V(p) - V(q) (or |V(p) - V(q)|) over all pairs, and the pair that gives it."""
    best = None
    for p, q in pairs:
        difference = vectors[p] - vectors[q]
        value = np.max(np.abs(difference) if absolute else difference)
        if best is None or value > best[0]:
            best = (value, (p, q))
    if best is None:
        raise MeasureError("no node pairs given")
    return best


def settle(t, v, start, tol=0.05, final=None, tail=0.1):
    """Time from start until v last leaves the band final * (1 +- tol).

    Without final, the time-weighted mean over the last tail of the window is used.
    """
    settled = t[-1] - tail * (t[-1] - t[0])
    if final is None:
        last = window(t, settled)
        final = mean(t[last], v[last])
    band = tol * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero, so a relative band is empty")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"the start {start:g} s is outside the window")

    outside = np.flatnonzero((t >= start) & (np.abs(v - final) > band))
    if outside.size == 0:
        return 0.0
    # A signal that still leaves its band in the tail has not been seen to settle
    k = outside[-1]
    if t[k] >= settled:
        raise MeasureError(f"the signal is still outside its band after {settled:g} s")
    edge = final + np.sign(v[k] - final) * band
    return t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - start


def read_pairs(path):
    pairs = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two vector names, got {line.strip()!r}")
        pairs.append(tuple(fields))
    if not pairs:
        raise MeasureError(f"{path}: no node pairs")
    return pairs


# Command line

def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m kusxo.measure", description=__doc__,
        epilog="Vector names are as ngspice writes them (v(xdut.xo), i(vdd)), and 0 is ground."
        " Write a negative number with an equals sign (--scale=-1e3), because argparse"
        " takes -1e3 for an option.",
    )
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/run.raw)")
    parser.add_argument("--plot", help="plot name (default the last plot)")
    parser.add_argument("--from", dest="begin", type=float, help="window start in s")
    parser.add_argument("--to", dest="end", type=float, help="window end in s")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("freq", help="frequency error in ppm")
    command.add_argument("--node", required=True)
    command.add_argument("--nominal", type=float, required=True, help="Hz")

    command = commands.add_parser("swing", help="mean peak-to-peak, one line for each node")
    command.add_argument("--node", action="append", required=True)

    command = commands.add_parser("levels", help="mean high and low, printed as NAME_high and NAME_low")
    command.add_argument("--node", required=True)

    command = commands.add_parser("harmonics", help="NAME_dc, NAME_h1, NAME_p1 .. NAME_p3 against --ref")
    command.add_argument("--node", required=True)
    command.add_argument("--ref", required=True)

    command = commands.add_parser("duty", help="percentage of time plus - minus > 0")
    command.add_argument("--plus", required=True)
    command.add_argument("--minus", required=True)

    command = commands.add_parser("pairmax", help="largest V(p) - V(q) over the pairs of a file")
    command.add_argument("--pairs", required=True)
    command.add_argument("--abs", action="store_true", help="largest |V(p) - V(q)|")

    command = commands.add_parser("settle", help="settling time after --start")
    command.add_argument("--node", required=True)
    command.add_argument("--start", type=float, required=True, help="s")
    command.add_argument("--tol", type=float, default=0.05)
    command.add_argument("--final", type=float)
    command.add_argument("--scale", type=float, default=1.0, help="for example 1e6 for us")

    command = commands.add_parser("mean", help="time-weighted mean")
    command.add_argument("--node", required=True)
    command.add_argument("--scale", type=float, default=1.0, help="for example --scale=-1e3 for mA from i(vdd)")

    for command in commands.choices.values():
        command.add_argument("--name", required=True)
    return parser.parse_args(argv)


def figures(args):
    plot = rawfile.read(args.raw or rawfile.default_path(), args.plot)
    if plot.is_complex:
        raise MeasureError(f"{plot.path}: plot {plot.name!r} is not a transient")

    # An operating point is one sample, which only the stress maximum can use
    if plot.name.lower().startswith("operating point"):
        if args.command != "pairmax" or args.begin is not None or args.end is not None:
            raise MeasureError(f"{plot.path}: an operating point serves pairmax alone, with no window")
        span = slice(None)
    else:
        span = window(plot.scale, args.begin, args.end)
    t = plot.scale[span]

    def vector(name):
        v = plot[name][span]
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"{name} is not finite inside the window")
        return v

    if args.command == "freq":
        values = [freq_error_ppm(t, vector(args.node), args.nominal)]
    elif args.command == "swing":
        values = [swing(t, vector(node)) for node in args.node]
    elif args.command == "duty":
        values = [duty(t, vector(args.plus), vector(args.minus))]
    elif args.command == "harmonics":
        values = harmonics(t, vector(args.node), vector(args.ref))
        labels = ["dc"] + [f"{kind}{k}" for k in (1, 2, 3) for kind in ("h", "p")]
        named = [(f"{args.name}_{label}", value) for label, value in zip(labels, values)]
    elif args.command == "levels":
        high, low = levels(t, vector(args.node))
        named = [(f"{args.name}_high", high), (f"{args.name}_low", low)]
    elif args.command == "pairmax":
        pairs = read_pairs(args.pairs)
        vectors = {name: vector(name) for pair in pairs for name in pair}
        value, pair = pair_maximum(vectors, pairs, args.abs)
        print(f"{args.name}: largest across {pair[0]} {pair[1]}", file=sys.stderr)
        values = [value]
    elif args.command == "settle":
        values = [args.scale * settle(t, vector(args.node), args.start, args.tol, args.final)]
    else:
        values = [mean(t, vector(args.node), args.scale)]

    if args.command not in ("levels", "harmonics"):
        named = [(args.name, value) for value in values]
    for name, value in named:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return [f"{name} = {value:.6g}" for name, value in named]


def main(argv=None):
    cli.run("kusxo.measure", parse, figures, (RawFileError, MeasureError), argv)


if __name__ == "__main__":
    main()
