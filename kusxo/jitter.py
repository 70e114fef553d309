"""Range A jitter estimate from the .noise of the enabled macro."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from kusxo import cli, kit, rawfile
from kusxo.loopgain import LoopGainError, bench_deck, environment_file, logical_lines
from kusxo.rawfile import RawFileError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise_a.sp"
BAND = (12e3, 20e6)
F0 = 100.256e6
NOISY_CELLS = ("rppd", "rsil")


class JitterError(Exception):
    pass


# Port noise density

def read_density(source):
    """Frequency and the port's input-referred current density in A^2/Hz.

    source is a run folder (its noise.raw is read) or a raw file. ngspice writes
    inoise_spectrum in A/sqrt(Hz) unless sqrnoise is set, which the deck never does.
    """
    path = pathlib.Path(source)
    if path.is_dir():
        path = path / "noise.raw"
    try:
        plot = rawfile.read(path)
        amplitude = plot["inoise_spectrum"]
    except RawFileError as error:
        raise JitterError(str(error)) from None
    if plot.is_complex:
        raise JitterError(f"{path}: plot {plot.name!r} is complex, not a noise spectrum")
    frequency = plot.scale
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{path}: the noise sweep is not a rising list of positive frequencies")
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0) or not np.any(amplitude > 0):
        raise JitterError(f"{path}: inoise_spectrum holds negative, zero or non-finite values")
    return frequency, amplitude ** 2


# Integration over one sideband

def power_law(a, b, ya, yb):
    """Exponent of y = ya (x/a)^k through both points, or None where it does not apply."""
    if a > 0 and ya > 0 and yb > 0:
        return math.log(yb / ya) / math.log(b / a)
    return None


def segment_integral(a, b, ya, yb):
    k = power_law(a, b, ya, yb)
    if k is None:
        return 0.5 * (ya + yb) * (b - a)
    if abs(k + 1) < 1e-9:
        return ya * a * math.log(b / a)
    return ya * a / (k + 1) * ((b / a) ** (k + 1) - 1)


def interpolate(x, a, b, ya, yb):
    k = power_law(a, b, ya, yb)
    if k is None:
        return ya + (yb - ya) * (x - a) / (b - a)
    return ya * (x / a) ** k


def band_integral(offset, value, low, high):
    """Integral of value over offset from low to high.

    Between samples the density is taken as a power of the offset, so white and
    1/f shapes integrate exactly on any grid. A segment that touches offset 0 is
    taken as linear.
    """
    offset = np.asarray(offset, float)
    value = np.asarray(value, float)
    if len(offset) < 2:
        raise JitterError("a sideband holds fewer than two points")
    # The sweep's ends carry rounding, so allow a little slack there
    slack = 1e-9 * high
    if offset[0] > low + slack or offset[-1] < high - slack:
        raise JitterError(
            f"the sweep covers offsets {offset[0]:g} to {offset[-1]:g} Hz on one side,"
            f" short of the band {low:g} to {high:g} Hz"
        )
    low, high = max(low, offset[0]), min(high, offset[-1])

    inside = (offset > low) & (offset < high)
    points = np.concatenate(([low], offset[inside], [high]))
    values = []
    for x in points:
        k = min(max(np.searchsorted(offset, x), 1), len(offset) - 1)
        values.append(interpolate(x, offset[k - 1], offset[k], value[k - 1], value[k]))
    return sum(segment_integral(points[k], points[k + 1], values[k], values[k + 1])
               for k in range(len(points) - 1))


def sidebands(frequency, density, f0):
    """Offsets and densities above and below f0, each with rising offsets."""
    if not frequency[0] < f0 < frequency[-1]:
        raise JitterError(f"f0 = {f0:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    upper = frequency >= f0
    lower = frequency <= f0
    return ((frequency[upper] - f0, density[upper]),
            ((f0 - frequency[lower])[::-1], density[lower][::-1]))


# Phase noise and jitter

def phase_variance(frequency, density, f0, motional_amplitude, band=BAND):
    """Integral of the one-sided phase density S_phi over the offset band, in rad^2.

    The port sees the motional current I cos(2 pi f0 t) plus the circuit's noise
    current n(t), of one-sided density S_i(f). Around f0 the noise splits into
    n_c(t) cos(2 pi f0 t) - n_s(t) sin(2 pi f0 t), and each of n_c and n_s carries
    the variance of the whole band, so n_s has the one-sided density
    S_i(f0 + fm) + S_i(f0 - fm) at offset fm. The phase is n_s / I, which gives

        S_phi(fm) = (S_i(f0 + fm) + S_i(f0 - fm)) / I^2

    with I the peak amplitude (L(fm) is half of S_phi). The limiting buffer drops
    the amplitude part n_c.
    """
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"the band {low:g} to {high:g} Hz is not a rising pair of positive offsets")
    if not motional_amplitude > 0:
        raise JitterError(f"the motional amplitude {motional_amplitude:g} A is not positive")
    total = sum(band_integral(offset, value, low, high)
                for offset, value in sidebands(np.asarray(frequency, float), np.asarray(density, float), f0))
    return total / motional_amplitude ** 2


def jitter(frequency, density, f0, motional_amplitude, band=BAND):
    """Rms jitter in seconds: the rms phase over the band divided by 2 pi f0."""
    return math.sqrt(phase_variance(frequency, density, f0, motional_amplitude, band)) / (2 * math.pi * f0)


def estimate(source, f0, motional_amplitude, band=BAND):
    """Rms jitter in seconds from the noise_a run in source (folder or raw file).

    This is an estimate from .noise at the enabled DC point, not a periodic noise
    analysis, which ngspice lacks. The crystal's Leeson corner f0 / (2 Q), with
    Q = 2 pi f0 L1 / R1, lies near 0.7 kHz in range A (2.1 mH, 18.3 ohm), so from
    12 kHz up the resonator no longer shapes the noise. What is left is the
    additive floor of the core and buffer, which the port's input-referred current
    density gives once it is set against the motional current amplitude I (A, peak).
    """
    frequency, density = read_density(source)
    return jitter(frequency, density, f0, motional_amplitude, band)


# Device contributions and the resistor check

TOTAL = re.compile(r"^onoise_total_(\S+) = (\S+)$")


def contributions(log):
    """Output noise of each device over the sweep (V rms), from the deck's print of noise2.

    A device's own parts (thermal, 1/f, one terminal) are left out; they print as
    the device's name with a suffix after an underscore.
    """
    totals = {}
    for line in log.splitlines():
        match = TOTAL.match(line.strip())
        if match:
            try:
                totals[match[1].lower()] = float(match[2])
            except ValueError:
                raise JitterError(f"garbled noise total {line.strip()!r}") from None
    names = set(totals)
    devices = {}
    for name, value in totals.items():
        cuts = [k for k, char in enumerate(name) if char == "_"]
        if not any(name[:k] in names for k in cuts):
            devices[name] = value
    if not devices:
        raise JitterError("the log holds no device noise totals (onoise_total_...)")
    return devices


def deck_text(text, folder, seen=None):
    """The deck with every file that it includes, outside the models' .lib sections."""
    seen = set() if seen is None else seen
    parts = [text]
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() in (".include", ".inc"):
            path = pathlib.Path(fields[1].strip("'\""))
            path = path if path.is_absolute() else pathlib.Path(folder) / path
            if path in seen:
                continue
            seen.add(path)
            try:
                included = path.read_text()
            except OSError as error:
                raise JitterError(f"{path}: cannot read ({error.strerror})") from None
            parts.append(deck_text(included, path.parent, seen))
    return "\n".join(parts)


def subcircuits(text):
    """Instances of each subcircuit, by lowercase name, with the cell that each one is.

    The top level is the key None.
    """
    cells = {None: {}}
    current = None
    control = False
    for line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            cells[current] = {}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            end = next((k for k, field in enumerate(fields) if "=" in field), len(fields)) - 1
            if end >= 1:
                cells.setdefault(current, {})[keyword] = fields[end].lower()
    return cells


def device_cell(device, cells):
    """The cell whose instance holds device, by walking its name (n.xdut.xcore.x364.nr1)."""
    parts = device.split(".")
    if len(parts) < 3:
        return None
    cell = None
    for part in parts[1:-1]:
        cell = cells.get(cell, {}).get(part)
        if cell is None:
            return None
    return cell


def check_resistors(devices, cells):
    """Output noise power of each cell in NOISY_CELLS; raise where one is silent or absent."""
    powers = {}
    for name in NOISY_CELLS:
        found = [value for device, value in devices.items() if device_cell(device, cells) == name]
        if not found:
            raise JitterError(f"no {name} resistor appears among the noise contributions")
        powers[name] = sum(value ** 2 for value in found)
        if not powers[name] > 0:
            raise JitterError(f"the {len(found)} {name} resistors make no noise in this run")
    return powers


def shares(devices):
    """Devices by falling share of the output noise power."""
    total = sum(value ** 2 for value in devices.values())
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return [(device, value ** 2 / total) for device, value in ranked]


# Simulation

def run(header, netlist, folder, deck=DECK):
    """Run the noise deck on the netlist in folder and return the device contributions.

    header is the corner's text ($SIGNOFF_HEADER's content) and netlist the path of
    the cells ($SIGNOFF_NETLIST). $ROOT in the deck becomes the project's root.
    Raises JitterError when ngspice fails, when the Sparse solver did not run the
    analyses or when the rppd or rsil resistors make no noise.
    """
    folder = pathlib.Path(folder)
    try:
        body = pathlib.Path(deck).read_text()
    except OSError as error:
        raise JitterError(f"{deck}: cannot read ({error.strerror})") from None
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise JitterError(f"{netlist}: no such netlist")
    text = bench_deck(body.replace("$ROOT", str(ROOT)), header, netlist)
    try:
        log = kit.run(text, folder, "noise")
    except kit.SimulationError as error:
        raise JitterError(str(error)) from None

    # KLU must not run the noise analysis
    solvers = re.findall(r"Using (.+) as Direct Linear Solver", log)
    if not solvers or any("SPARSE" not in solver.upper() for solver in solvers):
        raise JitterError(f"{folder}/noise.log: the analyses ran on {solvers or 'an unnamed solver'}, not Sparse")

    devices = contributions(log)
    check_resistors(devices, subcircuits(deck_text(text, folder)))
    lines = [f"{device} {share * 100:.3g}%" for device, share in shares(devices)]
    (folder / "contributions.txt").write_text("\n".join(lines) + "\n")
    return devices


# Command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.jitter", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="simulate the noise deck and check its resistors")
    command.add_argument("--deck", default=str(DECK))
    command.add_argument("--header", help="default $SIGNOFF_HEADER")
    command.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    command.add_argument("--top", type=int, default=10, help="largest contributors to list on stderr")

    command = commands.add_parser("estimate", help="print jitter_ps")
    command.add_argument("--raw", help="noise raw file or run folder (default $SIGNOFF_DIR/noise.raw)")
    command.add_argument("--f0", type=float, default=F0, help="carrier in Hz")
    command.add_argument("--current", type=float, required=True, help="motional current amplitude in A (peak)")
    command.add_argument("--band", type=float, nargs=2, default=BAND, metavar=("LOW", "HIGH"),
                         help="offset band in Hz")
    return parser.parse_args(argv)


def figures(args):
    if args.raw:
        source = args.raw
    else:
        try:
            source = rawfile.default_path().with_name("noise.raw")
        except RawFileError as error:
            raise JitterError(str(error)) from None
    value = estimate(source, args.f0, args.current, tuple(args.band))
    return [f"jitter_ps = {value * 1e12:.6g}"]


def simulate(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise JitterError("no run folder given and SIGNOFF_DIR is not set")
    header = environment_file(args.header, "SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise JitterError("no netlist given and SIGNOFF_NETLIST is not set")
    devices = run(header, netlist, folder, args.deck)
    for device, share in shares(devices)[:args.top]:
        print(f"noise share {share * 100:5.1f}% {device}", file=sys.stderr)


def main(argv=None):
    args = parse(argv)
    if args.command == "estimate":
        cli.run("kusxo.jitter", lambda _: args, figures, (JitterError,))
        return
    try:
        simulate(args)
    except (JitterError, LoopGainError) as error:
        sys.exit(f"kusxo.jitter: {error}")


if __name__ == "__main__":
    main()
