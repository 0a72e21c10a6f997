"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


@dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.variables)})")
        return self.data[key]


def _header(stream, path):
    fields = {}
    variables = []
    while True:
        line = stream.readline()
        if not line:
            raise RawFileError(f"{path}: header ends before the data")
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Variables:"):
            try:
                count = int(fields.get("no. variables", "-1"))
            except ValueError as error:
                raise RawFileError(f"{path}: garbled variable count") from error
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                entry = stream.readline().decode("latin-1").split()
                if len(entry) < 3 or not entry[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {entry}")
                variables.append(entry[1].lower())
            continue
        if text in ("Binary:", "Values:"):
            return fields, variables, text == "Binary:"
        if ":" not in text:
            raise RawFileError(f"{path}: unparsed header line '{text[:60]}'")
        key, value = text.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def _binary_block(stream, path, width, points, complex_values):
    item = 16 if complex_values else 8
    size = width * points * item
    chunk = stream.read(size)
    if len(chunk) != size:
        raise RawFileError(f"{path}: truncated, {len(chunk)} of {size} data bytes")
    values = np.frombuffer(chunk, dtype="<f8")
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, width)


def _ascii_block(stream, path, width, points, complex_values):
    table = np.empty((points, width), dtype=complex if complex_values else float)
    for point in range(points):
        for column in range(width):
            line = stream.readline().decode("latin-1").split()
            if not line and column == 0:
                # ngspice leaves a blank line between points
                line = stream.readline().decode("latin-1").split()
            if not line:
                raise RawFileError(f"{path}: truncated at point {point}")
            token = line[-1] if column else line[1] if len(line) > 1 else None
            if token is None:
                raise RawFileError(f"{path}: garbled value line at point {point}")
            try:
                if complex_values:
                    real, imag = token.split(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(token)
            except ValueError as error:
                raise RawFileError(f"{path}: garbled value '{token}' at point {point}") from error
    return table


def read(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: missing")
    plots = []
    with path.open("rb") as stream:
        while True:
            position = stream.tell()
            line = stream.readline()
            if not line:
                break
            if not line.strip():
                continue
            stream.seek(position)
            fields, variables, binary = _header(stream, path)
            try:
                points = int(fields["no. points"])
            except (KeyError, ValueError) as error:
                raise RawFileError(f"{path}: no point count") from error
            if len(variables) != int(fields["no. variables"]):
                raise RawFileError(f"{path}: variable list is short")
            complex_values = "complex" in fields.get("flags", "").lower()
            block = (_binary_block if binary else _ascii_block)(
                stream, path, len(variables), points, complex_values)
            plot = Plot(fields.get("title", ""), fields.get("plotname", ""), variables)
            for column, name in enumerate(variables):
                plot.data[name] = block[:, column]
            if complex_values and np.all(block[:, 0].imag == 0):
                plot.data[variables[0]] = block[:, 0].real
            plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty")
    return plots


def read_one(path):
    """The single plot of a raw file written with one ngspice 'write'."""
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots where one was expected")
    return plots[0]
