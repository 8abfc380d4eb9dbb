"""Reader for ngspice raw files, binary and ascii."""

import os
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    date: str
    plotname: str
    complex: bool
    names: list
    types: list
    vectors: dict = field(repr=False)
    path: str = ""

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                f"(it has {', '.join(self.names)})"
            )
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def scale(self):
        return self.vectors[self.names[0]]


_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)", re.IGNORECASE
)


def read_raw(path):
    """Every plot in an ngspice raw file, as a list of Plot."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not blob.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path, len(plots) + 1)
        plots.append(plot)

        # blank lines may separate plots, anything else must be the next header
        while position < len(blob) and blob[position] in b" \t\r\n":
            position += 1
        if position < len(blob) and not blob.startswith(b"Title:", position):
            raise RawFileError(
                f"{path}: {len(blob) - position} unexpected bytes after the data of "
                f"plot {len(plots)} ('{plot.plotname}'), so its byte count is wrong"
            )
    return plots



def last_plot(path):
    """The last plot of a raw file, which is the one a deck's last analysis wrote."""
    return read_raw(path)[-1]

def _next_line(blob, position, path, where):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: file ends inside the header of {where}")
    return blob[position:end].decode("utf-8", "replace").rstrip("\r"), end + 1


def _read_plot(blob, position, path, number):
    where = f"plot {number}"
    header = {}

    # key: value lines up to the variable list
    line, position = _next_line(blob, position, path, where)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: {where} does not start with a Title line (found {line[:40]!r})")
    while True:
        key, colon, value = line.partition(":")
        if not colon or not re.fullmatch(r"[A-Za-z][A-Za-z. ]*", key):
            raise RawFileError(f"{path}: garbled header line in {where}: {line[:60]!r}")
        header[key.strip()] = value.strip()
        if key.strip() == "Variables":
            break
        line, position = _next_line(blob, position, path, where)

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: {where} header has no '{key}:' line")
    where = f"plot {number} ('{header['Plotname']}')"
    variables = _count(header["No. Variables"], "No. Variables", path, where)
    points = _count(header["No. Points"], "No. Points", path, where)
    if variables == 0:
        raise RawFileError(f"{path}: {where} has no variables")
    if points == 0:
        raise RawFileError(f"{path}: {where} has zero points")
    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: {where} has unknown flags {header['Flags']!r}")

    # variable list
    names, types = [], []
    for index in range(variables):
        line, position = _next_line(blob, position, path, where)
        fields = line.split()
        if len(fields) < 3 or not line[:1].isspace() or fields[0] != str(index):
            raise RawFileError(
                f"{path}: {where} variable {index} is garbled or missing: {line[:60]!r}"
            )
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: {where} lists vector '{name}' twice")
        names.append(name)
        types.append(fields[2])

    line, position = _next_line(blob, position, path, where)
    if line.strip() == "Binary:":
        data, position = _binary(blob, position, points, variables, is_complex, path, where)
    elif line.strip() == "Values:":
        data, position = _ascii(blob, position, points, variables, is_complex, path, where)
    else:
        raise RawFileError(
            f"{path}: {where} has {line[:40]!r} where 'Binary:' or 'Values:' should follow "
            f"the {variables} variables"
        )

    vectors = {name: data[:, column].copy() for column, name in enumerate(names)}

    # The scale of an ac plot is stored complex. Return it real, and drop the
    # imaginary part of a frequency outright because ngspice -r files leave
    # uninitialised memory there.
    scale = vectors[names[0]]
    if is_complex and (types[0] == "frequency" or not np.any(scale.imag)):
        vectors[names[0]] = scale.real.copy()

    plot = Plot(
        title=header["Title"],
        date=header.get("Date", ""),
        plotname=header["Plotname"],
        complex=is_complex,
        names=names,
        types=types,
        vectors=vectors,
        path=path,
    )
    return plot, position


def _count(text, key, path, where):
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path}: {where} has an unreadable '{key}:' value {text!r}")
    return int(text)


def _binary(blob, position, points, variables, is_complex, path, where):
    width = 16 if is_complex else 8
    size = points * variables * width
    available = len(blob) - position
    if available < size:
        raise RawFileError(
            f"{path}: {where} is truncated: {available} bytes of binary data where "
            f"{points} points of {variables} variables need {size}"
        )
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        pairs = values.reshape(points, variables, 2)
        data = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        data = values.reshape(points, variables)
    return data, position + size


def _ascii(blob, position, points, variables, is_complex, path, where):
    # the values run up to the next plot's Title line or the end of the file
    end = blob.find(b"\nTitle:", position - 1)
    end = len(blob) if end < 0 else end + 1
    text = blob[position:end].decode("utf-8", "replace")
    line_offset = blob.count(b"\n", 0, position) + 1

    tokens = []
    for line_number, line in enumerate(text.splitlines(), start=line_offset):
        tokens.extend((line_number, token) for token in line.split())
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: {where} is truncated: {len(tokens)} ascii fields where "
            f"{points} points of {variables} variables need {expected}"
        )
    if len(tokens) > expected:
        line_number, token = tokens[expected]
        raise RawFileError(
            f"{path}: {where} has more values than its {points} points, "
            f"starting at line {line_number} ({token!r})"
        )

    data = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        base = point * (variables + 1)
        line_number, token = tokens[base]
        if token != str(point):
            raise RawFileError(
                f"{path}: {where} line {line_number}: expected point index {point}, found {token!r}"
            )
        for column in range(variables):
            line_number, token = tokens[base + 1 + column]
            data[point, column] = _value(token, is_complex, path, where, line_number)
    return data, end


def _value(token, is_complex, path, where, line_number):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(_NUMBER.fullmatch(part) for part in parts):
        raise RawFileError(f"{path}: {where} line {line_number}: unparsable number {token!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
