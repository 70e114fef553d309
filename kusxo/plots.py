"""Datasheet plots from one sign-off run."""

import argparse
import csv
import io
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from kusxo import impedance, loopgain, measure, rawfile
from kusxo.impedance import ImpedanceError
from kusxo.loopgain import LoopGainError
from kusxo.measure import MeasureError
from kusxo.rawfile import RawFileError


class PlotError(Exception):
    pass


CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLORS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}

# Motional resistance R1, margin bar and wanted mode of each range's resonator
RANGES = {
    "a": dict(title="Range A (crystal, 100 MHz)", r1=18.3, margin=3, mode=100e6),
    "b": dict(title="Range B (SAW, 304 MHz)", r1=10.9, margin=2, mode=304e6),
}

CORE_CURRENT = "i(@q.xdut.xcore.xq1.qnpn13g2[ic])"
LOOP_HEADER = ["frequency_hz", "gain_db", "phase_deg"]
STEP_HEADER = ["time_s", "amplitude"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PHASE_MARGIN_MIN = 45
STEADY_CYCLES = 4

SIZE = (6.4, 4.0)
DPI = 100
plt.rcParams.update({
    "font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
    "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0,
})


# Numbers and parameters of the run's decks

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def deck_parameter(deck, name):
    """The last top-level .param value of name in the deck, which is the one ngspice uses."""
    try:
        text = pathlib.Path(deck).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{deck}: cannot read ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = None, False
    pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and not inside:
            for match in pattern.finditer(line):
                found = match.group(1)
    if found is None:
        raise PlotError(f"{deck}: no .param {name}")
    try:
        return spice_number(found)
    except PlotError:
        raise PlotError(f"{deck}: .param {name}={found} is not a plain number") from None


# Inputs

def source_label(run):
    """The commit of the checkout that holds the run folder, or the folder itself."""
    root = (pathlib.Path(run) / "../../..").resolve()

    def git(*args):
        try:
            done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
        except OSError:
            return None
        return done.stdout.strip() if done.returncode == 0 else None

    top = git("rev-parse", "--show-toplevel")
    head = git("rev-parse", "--short=7", "HEAD")
    if top is None or head is None or pathlib.Path(top).resolve() != root:
        return f"run folder {pathlib.Path(run).resolve()}"
    # HEAD is read now, so say when the checkout has moved on from a clean tree
    changes = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {head}" + (" with local changes" if changes else "")


def read_table(path, header):
    """Columns of a CSV file with exactly this header, as float arrays."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or [name.strip() for name in rows[0]] != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")
    body = [row for row in rows[1:] if row]
    if len(body) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    try:
        values = np.array([[float(item) for item in row] for row in body])
    except ValueError as error:
        raise PlotError(f"{path}: garbled value ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise PlotError(f"{path}: every row must hold {len(header)} values")
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: value not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise PlotError(f"{path}: {header[0]} does not rise")
    return values.T


def read_loop(path):
    """Frequency and complex loop gain T from a loop.csv."""
    frequency, decibels, degrees = read_table(path, LOOP_HEADER)
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequency must be positive")
    return frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(degrees))


def read_values(path, row):
    """Value of row at each corner from the run's values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_HEADER:
                raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
            found = {}
            for line in reader:
                if line["row"] == row:
                    found[line["where"]] = float(line["value"])
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, TypeError) as error:
        raise PlotError(f"{path}: garbled value in row {row} ({error})") from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no {row} at {', '.join(missing)}")
    return found


def port_resistance(plot):
    """Frequency and Re Z between XI and XO, negative where the core makes up loss."""
    frequency, z = impedance.impedance(plot, "v(xi)", "v(xo)")
    return frequency, z.real


def steady_window(time, outp, outn, stop, cycles=STEADY_CYCLES):
    """Start and end of the last whole cycles of OUTP - OUTN before stop."""
    span = measure.window(time, time[0], stop)
    _, rises = measure.crossings(time[span], outp[span] - outn[span], 0.0)
    if len(rises) < cycles + 1:
        raise PlotError(f"only {len(rises)} rising output crossings before {stop:g} s")
    return rises[-cycles - 1], rises[-1]


def load(run):
    run = pathlib.Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder (give the run folder, for example build/signoff/kusxo)")
    data = {"label": source_label(run), "port": {}, "startup": {}, "steady": {}, "loop": {}, "step": {}}

    for name in RANGES:
        margins = read_values(spec / "values.csv", f"margin_{name}")
        for corner in CORNERS:
            plot = rawfile.read(spec / f"margin_{name}" / corner / "run.raw")
            frequency, resistance = port_resistance(plot)
            data["port"][name, corner] = frequency, resistance, margins[corner]

        folder = spec / f"startup_{name}" / "tt"
        plot = rawfile.read(folder / "run.raw")
        enable = deck_parameter(folder / "run.sp", "ten")
        data["startup"][name] = plot.scale - enable, plot[CORE_CURRENT], plot["v(xo)"]

        folder = spec / f"steady_{name}" / "tt"
        plot = rawfile.read(folder / "run.raw")
        outp, outn = plot["v(outp)"], plot["v(outn)"]
        start, stop = steady_window(plot.scale, outp, outn, deck_parameter(folder / "run.sp", "toff"))
        span = measure.window(plot.scale, start, stop)
        data["steady"][name] = plot.scale[span] - start, outp[span], outn[span]

        for corner in CORNERS:
            folder = spec / f"model_{name}" / corner
            frequency, gain = read_loop(folder / "loop.csv")
            margin, unity = loop_margin(frequency, gain, folder / "loop.csv")
            data["loop"][name, corner] = frequency, gain, margin, unity
            if (folder / "step.csv").exists():
                data["step"][name, corner] = read_table(folder / "step.csv", STEP_HEADER)
    return data


def loop_margin(frequency, gain, path):
    """Phase margin and unity-gain frequency, as the model gives them.

    A loop whose gain stays below 1 has no crossover, and the model prints its
    margin as 180 deg with no unity-gain frequency.
    """
    if np.abs(gain).max() < 1:
        return 180.0, None
    try:
        margin, unity, _ = loopgain.margins(frequency, gain)
    except LoopGainError as error:
        raise PlotError(f"{path}: {error}") from None
    return margin, unity


# Figures

def figure(rows, columns, title, label, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)
    fig.suptitle(title, fontsize=10)
    fig.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=6, color="0.4")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    # A 64-colour palette keeps the antialiased lines and makes the file a third the size
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


def megahertz_axis(axis, low, high):
    axis.set_xscale("log")
    axis.set_xlim(low / 1e6, high / 1e6)
    ticks = [t for t in (20, 30, 50, 100, 200, 300, 500, 1000) if low / 1e6 <= t <= high / 1e6]
    axis.set_xticks(ticks)
    axis.set_xticklabels([str(t) for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Frequency (MHz)")


def draw_port(data, path):
    title = "Port resistance Re Z between XI and XO, motional arm removed"
    fig, axes = figure(1, 2, title, data["label"])
    for axis, (name, spec) in zip(axes[0], RANGES.items()):
        lowest = 0.0
        for corner in CORNERS:
            frequency, resistance, margin = data["port"][name, corner]
            axis.plot(frequency / 1e6, resistance, color=COLORS[corner], label=f"{corner} ({margin:.2f})")
            lowest = min(lowest, resistance.min())
        bar = -spec["r1"] * spec["margin"]
        axis.axhline(bar, color="tab:orange", linestyle="--", linewidth=1.2,
                     label=f"-{spec['margin']} x R1 ({bar:.1f} Ω)")
        axis.axvline(spec["mode"] / 1e6, color="0.5", linestyle=":")
        megahertz_axis(axis, frequency[0], frequency[-1])
        # Far from the mode Re Z climbs to hundreds of ohms, which would flatten the dip
        axis.set_ylim(1.3 * min(lowest, bar), 4 * spec["r1"] * spec["margin"])
        axis.set_title(spec["title"])
        axis.legend(title="corner (margin)", loc="upper right", title_fontsize=7)
    axes[0][0].set_ylabel("Re Z (Ω)")
    save(fig, path)


def draw_startup(data, path):
    fig, axes = figure(2, 2, "Start-up from enable (tt, resonator as its static capacitance)",
                       data["label"], sharex=True)
    for column, (name, spec) in enumerate(RANGES.items()):
        time, current, xo = data["startup"][name]
        shown = time >= -1e-6
        axes[0][column].plot(time[shown] * 1e6, current[shown] * 1e3, color="tab:blue")
        axes[1][column].plot(time[shown] * 1e6, xo[shown], color="tab:red")
        axes[0][column].set_title(spec["title"])
        axes[1][column].set_xlabel("Time from EN rising (us)")
        for axis in axes[:, column]:
            axis.axvline(0, color="0.5", linestyle=":")
    axes[0][0].set_ylabel("Core collector current (mA)")
    axes[1][0].set_ylabel("XO (V)")
    save(fig, path)


def draw_outputs(data, path):
    fig, axes = figure(1, 2, "Outputs in steady oscillation (tt, amplitude loop closed)", data["label"])
    for axis, (name, spec) in zip(axes[0], RANGES.items()):
        time, outp, outn = data["steady"][name]
        axis.plot(time * 1e9, outp, color="tab:red", label="OUTP")
        axis.plot(time * 1e9, outn, color="tab:blue", label="OUTN")
        axis.set_xlim(0, time[-1] * 1e9)
        low, high = min(outp.min(), outn.min()), max(outp.max(), outn.max())
        axis.set_ylim(low - 0.05 * (high - low), high + 0.3 * (high - low))
        axis.set_title(spec["title"])
        axis.set_xlabel("Time (ns)")
        axis.legend(loc="upper center", ncol=2)
    axes[0][0].set_ylabel("Voltage (V)")
    save(fig, path)


def draw_loop(data, path):
    fig, axes = figure(2, 2, "Envelope loop gain T (model)", data["label"], sharex="col")
    for column, (name, spec) in enumerate(RANGES.items()):
        top, bottom = axes[0][column], axes[1][column]
        for corner in CORNERS:
            frequency, gain, margin, unity = data["loop"][name, corner]
            phase = np.degrees(np.unwrap(np.angle(gain)))
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLORS[corner],
                         label=f"{corner} ({margin:.0f} deg)")
            bottom.semilogx(frequency, phase, color=COLORS[corner])
            if unity is not None:
                bottom.plot(unity, np.interp(math.log(unity), np.log(frequency), phase),
                            "o", color=COLORS[corner], markersize=4)
        top.axhline(0, color="0.5", linestyle=":")
        bottom.axhline(PHASE_MARGIN_MIN - 180, color="tab:orange", linestyle="--", linewidth=1.2)
        top.set_title(spec["title"])
        bottom.set_xlabel("Frequency (Hz)")
        top.legend(title=f"phase margin (bar {PHASE_MARGIN_MIN} deg, dashed)", loc="lower left",
                   title_fontsize=7)
    axes[0][0].set_ylabel("|T| (dB)")
    axes[1][0].set_ylabel("Phase of T (deg)")
    save(fig, path)


def draw_step(data, path):
    fig, axes = figure(1, 2, "Envelope model step response", data["label"])
    for axis, (name, spec) in zip(axes[0], RANGES.items()):
        for corner in CORNERS:
            if (name, corner) in data["step"]:
                time, amplitude = data["step"][name, corner]
                axis.plot(time * 1e6, amplitude, color=COLORS[corner], label=corner)
        axis.set_title(spec["title"])
        axis.set_xlabel("Time (us)")
        if axis.lines:
            axis.legend(loc="lower right")
    axes[0][0].set_ylabel("Amplitude")
    save(fig, path)


def draw(data, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    draw_port(data, out / "port_resistance.png")
    draw_startup(data, out / "startup.png")
    draw_outputs(data, out / "outputs.png")
    draw_loop(data, out / "envelope_loop.png")
    if data["step"]:
        draw_step(data, out / "envelope_step.png")
    else:
        print("no step.csv in model_a or model_b, so envelope_step.png is not drawn")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.plots", description=__doc__)
    parser.add_argument("run", help="sign-off run folder, the parent of spec/ (build/signoff/kusxo)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        data = load(args.run)
    except (PlotError, RawFileError, ImpedanceError, MeasureError) as error:
        sys.exit(f"kusxo.plots: {error}")
    draw(data, args.out)


if __name__ == "__main__":
    main()
