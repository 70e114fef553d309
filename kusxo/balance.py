"""Closed-loop balance: the amplitude at which the circuit's resistance equals -R1.

The balance benches drive the resonator port with a sinusoidal current held at a
few amplitudes in turn. At each level we take the settled end (by default its
second half), compute the resistance that the port presents (mean power over mean
square current) and interpolate the amplitude where it crosses -R1. Figures at the
balance are interpolated between the two levels that bracket it.
"""

import argparse
import sys

import numpy as np

from kusxo import cli, measure, rawfile
from kusxo.measure import MeasureError
from kusxo.rawfile import RawFileError


def level_figures(t, voltage, current):
    """Port resistance and current amplitude over whole cycles of the current."""
    _, rises = measure.cycles(t, current, 0.0)
    span = measure.window(t, rises[0], rises[-1])
    t, voltage, current = t[span], voltage[span], current[span]
    square = measure.mean(t, current * current)
    if square <= 0:
        raise MeasureError("the port current is zero")
    return measure.mean(t, voltage * current) / square, np.sqrt(2 * square)


def crossing(amplitudes, resistances, r1):
    """Index k and weight w such that the balance lies at k + w."""
    target = -r1
    for k in range(len(amplitudes) - 1):
        low, high = resistances[k], resistances[k + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            return k, (target - low) / (high - low)
    raise MeasureError(
        "no two levels bracket the balance: resistances "
        + ", ".join(f"{r:.4g}" for r in resistances) + f" ohm against {target:g} ohm"
    )


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.balance", description=__doc__)
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/run.raw)")
    parser.add_argument("--plus", required=True, help="port voltage, + side")
    parser.add_argument("--minus", required=True, help="port voltage, - side")
    parser.add_argument("--current", required=True, help="port current into the + side")
    parser.add_argument("--current-scale", type=float, default=1.0)
    parser.add_argument("--levels", required=True, help="level boundaries in s, comma separated")
    parser.add_argument("--window", type=float,
                        help="measured end of each level in s (default: its second half)")
    parser.add_argument("--r1", type=float, required=True, help="motional resistance in ohm")
    parser.add_argument("--pairs", help="npn pairs for the largest VCE at the balance")
    parser.add_argument("--mean", action="append", default=[], metavar="NAME=VEC*SCALE",
                        help="a vector whose mean at the balance is printed")
    return parser.parse_args(argv)


def figures(args):
    plot = rawfile.read(args.raw or rawfile.default_path())
    bounds = [float(b) for b in args.levels.split(",")]
    if len(bounds) < 3 or any(b >= a for b, a in zip(bounds, bounds[1:])):
        raise MeasureError("--levels needs at least three increasing times")
    if args.window is not None and not 0 < args.window <= min(b - a for a, b in zip(bounds, bounds[1:])):
        raise MeasureError(f"--window {args.window:g} s does not fit inside every level")

    pairs = measure.read_pairs(args.pairs) if args.pairs else []
    means = []
    for item in args.mean:
        name, _, rest = item.partition("=")
        vector, _, scale = rest.partition("*")
        means.append((name, vector, float(scale or 1)))

    rows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        begin = (start + stop) / 2 if args.window is None else stop - args.window
        span = measure.window(plot.scale, begin, stop)
        t = plot.scale[span]
        voltage = plot[args.plus][span] - plot[args.minus][span]
        current = args.current_scale * plot[args.current][span]
        resistance, amplitude = level_figures(t, voltage, current)
        row = {"amplitude": amplitude, "resistance": resistance}
        if pairs:
            vectors = {name: plot[name][span] for pair in pairs for name in pair}
            row["vce_max_v"] = measure.pair_maximum(vectors, pairs)[0]
        for name, vector, scale in means:
            row[name] = measure.mean(t, plot[vector][span], scale)
        rows.append(row)

    for row in rows:
        print(f"level {row['amplitude'] * 1e3:.4g} mA: {row['resistance']:.4g} ohm", file=sys.stderr)
    k, weight = crossing([r["amplitude"] for r in rows], [r["resistance"] for r in rows], args.r1)
    at = {name: rows[k][name] + weight * (rows[k + 1][name] - rows[k][name]) for name in rows[k]}
    lines = [f"balance_ma = {at['amplitude'] * 1e3:.6g}"]
    lines += [f"{name} = {at[name]:.6g}" for name in rows[k] if name not in ("amplitude", "resistance")]
    return lines


def main(argv=None):
    cli.run("kusxo.balance", parse, figures, (RawFileError, MeasureError, ValueError), argv)


if __name__ == "__main__":
    main()
