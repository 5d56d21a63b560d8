"""ngspice ASCII raw files"""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex_valued: bool
    variables: list = field(default_factory=list)
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if name not in self.data:
            raise RawFileError(f"vector {name!r} is missing from plot {self.name!r}")
        return self.data[name]


def _header_value(lines, index, key):
    if index >= len(lines) or not lines[index].startswith(key):
        raise RawFileError(f"expected {key!r} at line {index + 1}")
    return lines[index][len(key):].strip()


def _number(text, complex_valued, where):
    try:
        if complex_valued:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"unreadable value {text!r} at {where}") from error


def read(path):
    """Return every plot of an ASCII raw file, checking that none is cut short."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RawFileError(f"{path} is empty")

    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        title = _header_value(lines, index, "Title:")
        index += 1
        while index < len(lines) and not lines[index].startswith("Plotname:"):
            index += 1
        name = _header_value(lines, index, "Plotname:")
        flags = _header_value(lines, index + 1, "Flags:")
        count = int(_header_value(lines, index + 2, "No. Variables:"))
        points = int(_header_value(lines, index + 3, "No. Points:"))
        _header_value(lines, index + 4, "Variables:")
        index += 5

        # Read variable names
        names = []
        for offset in range(count):
            fields = lines[index + offset].split() if index + offset < len(lines) else []
            if len(fields) < 3 or fields[0] != str(offset):
                raise RawFileError(f"{path}: bad variable line {index + offset + 1}")
            names.append(fields[1])
        index += count
        _header_value(lines, index, "Values:")
        index += 1

        # Read values, point by point
        complex_valued = "complex" in flags
        values = np.zeros((points, count), dtype=complex if complex_valued else float)
        for point in range(points):
            tokens = []
            while len(tokens) < count + 1:
                if index >= len(lines):
                    raise RawFileError(f"{path}: plot {name!r} is cut short at point {point} of {points}")
                line = lines[index].strip()
                index += 1
                if line:
                    tokens.extend(line.split())
            if tokens[0] != str(point):
                raise RawFileError(f"{path}: point {point} of plot {name!r} is numbered {tokens[0]}")
            if len(tokens) != count + 1:
                raise RawFileError(f"{path}: point {point} of plot {name!r} has {len(tokens) - 1} values")
            for column, token in enumerate(tokens[1:]):
                values[point, column] = _number(token, complex_valued, f"{path} point {point}")

        plot = Plot(title, name, complex_valued, names)
        for column, variable in enumerate(names):
            plot.data[variable] = values[:, column]
        plots.append(plot)
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path} holds {len(plots)} plots, expected one")
    return plots[0]
