"""Reader for ngspice raw files, binary or ascii."""

import os
import pathlib

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    """One plot of a raw file: its scale (time or frequency) and vectors by lowercase name."""

    def __init__(self, path, name, is_complex, names, values):
        self.path = path
        self.name = name
        self.is_complex = is_complex
        self.scale = values[:, 0].real.copy()
        self.vectors = {n: values[:, k].copy() for k, n in enumerate(names)}
        self.vectors[names[0]] = self.scale

    def __getitem__(self, name):
        # Node 0 is ground, which ngspice never writes
        if name == "0":
            return np.zeros_like(self.scale)
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(
                f"{self.path}: no vector {name!r} in plot {self.name!r}"
                f" (it has {', '.join(self.vectors)})"
            ) from None


def default_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("no raw file given and SIGNOFF_DIR is not set")
    return pathlib.Path(folder) / "run.raw"


def read(path, plot=None):
    """The last plot of the file, or the last one whose Plotname is plot."""
    plots = read_all(path)
    if plot is None:
        return plots[-1]
    named = [p for p in plots if p.name.lower() == plot.lower()]
    if not named:
        have = ", ".join(repr(p.name) for p in plots)
        raise RawFileError(f"{path}: no plot {plot!r} (it has {have})")
    return named[-1]


def read_all(path):
    """Every plot of the file, in the order written."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while data[position:].strip():
        found, position = read_plot(path, data, position)
        plots.append(found)
    return plots


def read_plot(path, data, position):
    header, names, position, kind = read_header(path, data, position)
    try:
        is_complex = "complex" in header["flags"].lower()
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: bad or missing header field {error}") from None
    if points < 1:
        raise RawFileError(f"{path}: plot {header.get('plotname', '')!r} has no points")

    if kind == "binary":
        values, position = binary_values(path, data, position, points, len(names), is_complex)
    else:
        values, position = ascii_values(path, data, position, points, len(names), is_complex)
    return Plot(path, header.get("plotname", ""), is_complex, names, values), position


def read_header(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its values")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if not line:
            continue
        if not header and not line.startswith("Title:"):
            raise RawFileError(f"{path}: not an ngspice raw file (line {line[:40]!r} where Title: belongs)")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        if key in ("binary", "values"):
            if not names:
                raise RawFileError(f"{path}: no Variables before the values")
            return header, names, position, key
        header[key] = value.strip()

        # Variables follow one a line: index, name, type
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError(f"{path}: Variables without a valid No. Variables") from None
            for index in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                if end < 0 or len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: bad entry for variable {index}")
                names.append(fields[1].lower())
                position = end + 1


def binary_values(path, data, position, points, count, is_complex):
    width = 2 if is_complex else 1
    size = 8 * points * count * width
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: binary values truncated ({len(data) - position} of {size} bytes)"
        )
    values = np.frombuffer(data, "<f8", points * count * width, position)
    values = values.reshape(points, count, width)
    if is_complex:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0]
    return values, position + size


def ascii_values(path, data, position, points, count, is_complex):
    # The next plot, if any, begins with its Title line
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].split()
    if len(tokens) != points * (count + 1):
        problem = "truncated" if len(tokens) < points * (count + 1) else "longer than its header says"
        raise RawFileError(f"{path}: ascii values {problem}")

    rows = [tokens[k * (count + 1):(k + 1) * (count + 1)] for k in range(points)]
    try:
        if any(int(row[0]) != k for k, row in enumerate(rows)):
            raise ValueError("point index out of order")
        if is_complex:
            values = [[pair(item) for item in row[1:]] for row in rows]
        else:
            values = [[float(item) for item in row[1:]] for row in rows]
    except (ValueError, TypeError) as error:
        raise RawFileError(f"{path}: garbled ascii values ({error})") from None
    return np.array(values), end


def pair(item):
    real, imaginary = item.split(b",")
    return complex(float(real), float(imaginary))
