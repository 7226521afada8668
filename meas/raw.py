# =============================================================================
# meas/raw.py   reader for ngspice raw files
# =============================================================================
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"no vector {name!r} in plot {self.name!r} "
                           f"(has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]


def _header(stream, path):
    fields = {}
    names = []
    while True:
        line = stream.readline()
        if not line:
            raise RawError(f"{path}: header ends before the data")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                parts = stream.readline().decode("latin-1").split()
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(parts[1].lower())
            continue
        if key in ("values", "binary"):
            return fields, names, key
        if not key:
            continue
        if key not in ("title", "date", "command", "plotname", "flags",
                       "no. variables", "no. points", "option", "dimensions"):
            raise RawError(f"{path}: unexpected header line {text!r}")
        fields[key] = value.strip()


def _points(fields, path):
    try:
        return int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None


def _ascii_values(stream, count, points, is_complex, path):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    for row in range(points):
        for column in range(count):
            line = stream.readline()
            if not line:
                raise RawError(f"{path}: cut short at point {row} of {points}")
            parts = line.decode("latin-1").split()
            if column == 0:
                if len(parts) != 2 or int(parts[0]) != row:
                    raise RawError(f"{path}: garbled data at point {row}")
                parts = parts[1:]
            if len(parts) != 1:
                raise RawError(f"{path}: garbled data at point {row}")
            try:
                if is_complex:
                    real, imag = parts[0].split(",")
                    values[row, column] = complex(float(real), float(imag))
                else:
                    values[row, column] = float(parts[0])
            except ValueError:
                raise RawError(f"{path}: garbled number {parts[0]!r} at point {row}") from None
        if row + 1 < points:
            stream.readline()
    return values


def read_raw(path):
    """Return the plots of an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    plots = []
    with path.open("rb") as stream:
        while True:
            start = stream.peek(1) if hasattr(stream, "peek") else b""
            if not start:
                break
            fields, names, kind = _header(stream, path)
            points = _points(fields, path)
            flags = fields.get("flags", "real").lower()
            is_complex = "complex" in flags
            count = len(names)
            if kind == "binary":
                width = 2 if is_complex else 1
                size = points * count * width
                blob = stream.read(size * 8)
                if len(blob) != size * 8:
                    raise RawError(f"{path}: cut short ({len(blob)} of {size * 8} bytes)")
                flat = np.frombuffer(blob, dtype="<f8")
                if is_complex:
                    flat = flat[0::2] + 1j * flat[1::2]
                values = flat.reshape(points, count)
            else:
                values = _ascii_values(stream, count, points, is_complex, path)
                while stream.peek(1)[:1] in (b"\n", b"\r"):
                    stream.read(1)
            if not np.all(np.isfinite(values)):
                raise RawError(f"{path}: data holds NaN or infinity")
            plots.append(Plot(fields.get("plotname", ""), flags, names, values))
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots
