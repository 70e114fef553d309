"""Impedance between two nodes from an AC run driven by a floating current source."""

import argparse
import math

import numpy as np

from kusxo import cli, rawfile
from kusxo.rawfile import RawFileError


class ImpedanceError(Exception):
    pass

def impedance(plot, plus, minus, current=1.0):
    """Frequency and Z = (V(plus) - V(minus)) / I.

    The deck's source must push I into plus and draw it from minus
    (in ngspice `Iz minus plus AC 1`), otherwise the sign flips.
    """
    if not plot.is_complex:
        raise ImpedanceError(f"{plot.path}: plot {plot.name!r} is not an AC (complex) plot")
    if current == 0:
        raise ImpedanceError("the test current must not be zero")
    return plot.scale, (plot[plus] - plot[minus]) / current


def at(frequency, z, f0):
    """Z at f0, linear in log frequency between the two nearest points."""
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ImpedanceError("the AC sweep is not a rising list of positive frequencies")
    # The sweep's end points carry rounding, so allow a little slack there
    if not frequency[0] * (1 - 1e-9) <= f0 <= frequency[-1] * (1 + 1e-9):
        raise ImpedanceError(
            f"{f0:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    x = np.log(frequency)
    return complex(np.interp(np.log(f0), x, z.real), np.interp(np.log(f0), x, z.imag))


class Group(argparse.Action):
    """Each --at opens a figure, and the --name and --r1 after it belong to that figure."""

    def __call__(self, parser, namespace, value, option):
        groups = namespace.groups
        if self.dest == "at":
            namespace.groups = groups + [dict(at=value)]
        elif not groups:
            parser.error(f"{option} must follow an --at")
        elif self.dest in groups[-1]:
            parser.error(f"two {option} for the figure at {groups[-1]['at']:g} Hz")
        else:
            groups[-1][self.dest] = value


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m kusxo.impedance", description=__doc__,
        epilog="Every --at opens a figure that takes the --name and --r1 after it, for example"
        " --at 100e6 --name margin --r1 40 --at 33.4e6 --name r_fund_ohm.",
    )
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/run.raw)")
    parser.add_argument("--plot", help="plot name (default the last plot)")
    parser.add_argument("--plus", required=True, help="voltage vector, or 0 for ground")
    parser.add_argument("--minus", required=True, help="voltage vector, or 0 for ground")
    parser.add_argument("--current", type=float, default=1.0, help="AC magnitude of the source in A")
    parser.add_argument("--at", type=float, action=Group, required=True, help="frequency in Hz")
    parser.add_argument("--name", action=Group, required=True, help="figure name")
    parser.add_argument("--r1", type=float, action=Group, help="print -Re(Z)/R1 instead of Re(Z) in ohm")
    parser.set_defaults(groups=[])
    args = parser.parse_args(argv)
    for group in args.groups:
        if "name" not in group:
            parser.error(f"the figure at {group['at']:g} Hz has no --name")
        if group.get("r1", 1) <= 0:
            parser.error(f"--r1 for {group['name']} must be positive")
    return args


def figures(args):
    plot = rawfile.read(args.raw or rawfile.default_path(), args.plot)
    frequency, z = impedance(plot, args.plus, args.minus, args.current)
    lines = []
    for group in args.groups:
        resistance = at(frequency, z, group["at"]).real
        value = -resistance / group["r1"] if "r1" in group else resistance
        if not math.isfinite(value):
            raise ImpedanceError(f"{group['name']} is not finite")
        lines.append(f"{group['name']} = {value:.6g}")
    return lines


def main(argv=None):
    cli.run("kusxo.impedance", parse, figures, (RawFileError, ImpedanceError), argv)


if __name__ == "__main__":
    main()
