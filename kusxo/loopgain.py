"""Loop gain, phase margin and unity-gain frequency of a loop cut at one device terminal."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from kusxo import cli, kit, rawfile
from kusxo.rawfile import RawFileError


class LoopGainError(Exception):
    pass


# Loop gain

def loop_gain(voltage, current, sent, returned, probe):
    """Frequency and loop gain T, positive at low frequency for negative feedback.

    The deck places `Vprobe SENT RETURNED DC 0 AC 1`, with SENT on the input
    side of the break, and in its second run `Iprobe 0 RETURNED AC 1` with
    Vprobe's AC set to zero. The two results are combined by Middlebrook's
    formula ("Measurement of loop gain in feedback systems", Int. J.
    Electronics, 1975), which is also what the single probe of Tian et al.
    computes ("Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001).
    """
    for plot in (voltage, current):
        if not plot.is_complex:
            raise LoopGainError(f"{plot.path}: plot {plot.name!r} is not an AC (complex) plot")
    frequency = voltage.scale
    if len(frequency) != len(current.scale) or not np.allclose(frequency, current.scale, rtol=1e-9):
        raise LoopGainError("the voltage and current runs have different frequency sweeps")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("the AC sweep is not a rising list of positive frequencies")

    with np.errstate(divide="ignore", invalid="ignore"):
        # The sent side takes -i(Vprobe) of the injected current, the returned side the rest
        voltage_gain = -voltage[returned] / voltage[sent]
        current_gain = -(1 + current[probe]) / current[probe]
        gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("the loop gain is not finite (a probe vector is zero or missing its AC drive)")
    return frequency, gain


def margins(frequency, gain):
    """Phase margin in degrees, unity-gain frequency in Hz and low-frequency gain in dB.

    Where |T| crosses 1 more than once, the smallest margin is given, with the
    highest crossing frequency.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopGainError(
            f"the loop gain starts at or below 1 ({20 * np.log10(magnitude[0]):.3g} dB at"
            f" {frequency[0]:g} Hz), so it never crosses 1"
        )
    if magnitude[-1] >= 1:
        raise LoopGainError(
            f"the loop gain is still {20 * np.log10(magnitude[-1]):.3g} dB at the sweep's end"
            f" ({frequency[-1]:g} Hz), so its crossing of 1 is not in the sweep"
        )

    # A DC-coupled loop in negative feedback starts near 0 degrees
    start = math.degrees(np.angle(gain[0]))
    if abs(start) >= 90:
        raise LoopGainError(
            f"the loop gain's phase is {start:.1f} degrees at {frequency[0]:g} Hz, so the loop"
            " is not in negative feedback there (or the probe is turned round)"
        )

    decibels = 20 * np.log10(magnitude)
    below = decibels < 0
    crossings = np.flatnonzero(below[:-1] != below[1:])
    phase = np.degrees(np.unwrap(np.angle(gain[:crossings[-1] + 2])))
    logf = np.log(frequency)

    results = []
    for k in crossings:
        weight = decibels[k] / (decibels[k] - decibels[k + 1])
        unity = math.exp(logf[k] + weight * (logf[k + 1] - logf[k]))
        results.append((180 + phase[k] + weight * (phase[k + 1] - phase[k]), unity))
    worst = min(margin for margin, _ in results)
    return worst, max(unity for _, unity in results), decibels[0]


# Loop break in a copy of the netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(netlist, cell, device, net, new_net):
    """Netlist text with the one terminal of device that is on net moved to new_net.

    device is an X instance inside the subcircuit cell. Names compare without case.
    """
    lines = logical_lines(netlist)
    inside, cells, found = False, 0, []
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside, cells = True, cells + 1
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            found.append(number)
    if cells != 1:
        raise LoopGainError(f"subcircuit {cell} is defined {cells} times in the netlist")
    if len(found) != 1:
        raise LoopGainError(f"{cell} holds {len(found)} instances named {device}")
    if not device.lower().startswith("x"):
        raise LoopGainError(f"{device} is not a subcircuit instance")

    number = found[0]
    fields = lines[number].split()
    # Nodes run up to the subcircuit name, which is the last field before the parameters
    end = next((k for k, field in enumerate(fields) if "=" in field), len(fields)) - 1
    terminals = [k for k in range(1, end) if fields[k].lower() == net.lower()]
    if len(terminals) != 1:
        raise LoopGainError(f"{device} in {cell} has {len(terminals)} terminals on net {net}")
    fields[terminals[0]] = new_net
    lines[number] = " ".join(fields)
    return "\n".join(lines) + "\n"


def bench_deck(deck, header, netlist):
    """The deck's title, the corner's header, the netlist and the rest of the deck."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{body}"


def environment_file(value, variable):
    path = value or os.environ.get(variable)
    if not path:
        raise LoopGainError(f"no file given and {variable} is not set")
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise LoopGainError(f"{path}: cannot read ({error.strerror})") from None


def run(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopGainError("no run folder given and SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    try:
        deck = pathlib.Path(args.deck).read_text()
    except OSError as error:
        raise LoopGainError(f"{args.deck}: cannot read ({error.strerror})") from None
    header = environment_file(args.header, "SIGNOFF_HEADER")
    netlist = environment_file(args.netlist, "SIGNOFF_NETLIST")

    cell, device, net, new_net = args.split
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split(netlist, cell, device, net, new_net))
    try:
        kit.run(bench_deck(deck, header, "split.spice"), folder, "run")
    except kit.SimulationError as error:
        raise LoopGainError(str(error)) from None


# Command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.loopgain", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="simulate a deck on the netlist with the loop cut")
    command.add_argument("deck")
    command.add_argument("--split", nargs=4, required=True, metavar=("CELL", "DEVICE", "NET", "NEW_NET"),
                         help="move DEVICE's terminal on NET to NEW_NET inside CELL")
    command.add_argument("--header", help="default $SIGNOFF_HEADER")
    command.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")

    command = commands.add_parser("margins", help="print pm_deg, unity_mhz and gain_db")
    command.add_argument("--voltage-raw", help="run with the voltage probe (default $SIGNOFF_DIR/voltage.raw)")
    command.add_argument("--current-raw", help="run with the current probe (default $SIGNOFF_DIR/current.raw)")
    command.add_argument("--sent", required=True, help="voltage on the input side of the break")
    command.add_argument("--returned", required=True, help="voltage on the side that the loop drives")
    command.add_argument("--probe", required=True, help="current of the 0 V probe source")
    return parser.parse_args(argv)


def raw_path(value, name):
    return value or rawfile.default_path().with_name(name)


def figures(args):
    voltage = rawfile.read(raw_path(args.voltage_raw, "voltage.raw"))
    current = rawfile.read(raw_path(args.current_raw, "current.raw"))
    frequency, gain = loop_gain(voltage, current, args.sent, args.returned, args.probe)
    margin, unity, low = margins(frequency, gain)
    return [f"pm_deg = {margin:.6g}", f"unity_mhz = {unity / 1e6:.6g}", f"gain_db = {low:.6g}"]


def main(argv=None):
    args = parse(argv)
    if args.command == "margins":
        cli.run("kusxo.loopgain", lambda _: args, figures, (RawFileError, LoopGainError))
        return
    try:
        run(args)
    except LoopGainError as error:
        sys.exit(f"kusxo.loopgain: {error}")


if __name__ == "__main__":
    main()
