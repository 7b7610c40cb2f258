import os
import re

import numpy as np


class RawFileError(ValueError):
    pass


class MissingVectorError(RawFileError, KeyError):
    def __str__(self):
        return self.args[0] if self.args else ""


class Waveforms(dict):
    """Vectors of one plot by lower-case name, raising a readable error for an absent one."""

    def __init__(self, *args, plotname="", source="", **kwargs):
        super().__init__(*args, **kwargs)
        self.plotname = plotname
        self.source = source

    def __missing__(self, name):
        key = name.lower()
        if key != name and key in self:
            return self[key]
        known = ", ".join(sorted(self))
        raise MissingVectorError(f"{self.source or 'raw file'}: no vector {name!r} in plot "
                                 f"{self.plotname!r} (it has: {known})")


HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "variables")


def _header_line(line, path, number):
    if ":" not in line:
        raise RawFileError(f"{path}: garbled header at line {number}: {line[:60]!r}")
    key, value = line.split(":", 1)
    return key.strip().lower(), value.strip()


def _count(value, what, path):
    try:
        count = int(value.split()[0])
    except (ValueError, IndexError):
        raise RawFileError(f"{path}: garbled header, {what} is {value!r}") from None
    if count < 0:
        raise RawFileError(f"{path}: garbled header, {what} is {count}")
    return count


def _aliases(name, kind):
    # Some ngspice files name branch currents vdd#branch and node voltages by the bare node.
    aliases = []
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        aliases.append(f"i({match.group(1)})")
    elif kind == "voltage" and "(" not in name:
        aliases.append(f"v({name})")
    return aliases


def _parse_plot(data, position, path):
    """Parse one plot starting at byte offset position; return (Waveforms, next offset)."""
    header = {}
    variables = []
    number = 0
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Binary: or Values: line")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header at line {number + 1}") from None
        position = end + 1
        number += 1
        stripped = line.strip()

        if stripped in ("Binary:", "Values:"):
            form = stripped[:-1].lower()
            break
        if in_variables and line[:1] in (" ", "\t"):
            fields = stripped.split()
            if len(fields) < 3:
                raise RawFileError(f"{path}: garbled variable line {number}: {line!r}")
            variables.append((fields[0], fields[1].lower(), fields[2].lower()))
            continue
        if not stripped:
            continue

        key, value = _header_line(line, path, number)
        if number == 1 and key != "title":
            raise RawFileError(f"{path}: not an ngspice raw file (first line {line[:60]!r})")
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {number}: {line[:60]!r}")
        in_variables = key == "variables"
        header[key] = value

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key.title()!r} line")
    count = _count(header["no. variables"], "No. Variables", path)
    points = _count(header["no. points"], "No. Points", path)
    if count == 0 or len(variables) != count:
        raise RawFileError(f"{path}: header lists {len(variables)} variables, "
                           f"No. Variables says {count}")
    if [index for index, _, _ in variables] != [str(i) for i in range(count)]:
        raise RawFileError(f"{path}: garbled variable numbering")
    if points == 0:
        raise RawFileError(f"{path}: plot {header['plotname']!r} has no points")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown data format, Flags: {header['flags']!r}")

    if form == "binary":
        table, position = _binary(data, position, count, points, is_complex, path)
    else:
        table, position = _values(data, position, count, points, is_complex, path)

    waves = Waveforms(plotname=header["plotname"], source=str(path))
    for column, (_, name, kind) in enumerate(variables):
        waves[name] = table[:, column]
        for alias in _aliases(name, kind):
            waves.setdefault(alias, table[:, column])
    return waves, position


def _binary(data, position, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        raise RawFileError(f"{path}: truncated, {available // (count * width)} of "
                           f"{points} points present")
    table = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        table = table.view("<c16")
    return table.reshape(points, count).copy(), position + size


def _values(data, position, count, points, is_complex, path):
    # The next plot of a multi-plot file starts with its Title: line.
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled Values: section") from None
    row = count + 1
    if len(tokens) < points * row:
        raise RawFileError(f"{path}: truncated, {len(tokens) // row} of {points} points present")
    if len(tokens) > points * row:
        raise RawFileError(f"{path}: {len(tokens) - points * row} stray values after "
                           f"{points} points")
    grid = np.array(tokens, dtype=object).reshape(points, row)
    if not np.array_equal(grid[:, 0].astype(np.int64), np.arange(points)):
        raise RawFileError(f"{path}: point numbering of the Values: section is broken")
    try:
        if is_complex:
            pairs = np.array([value.split(",") for value in grid[:, 1:].ravel()], dtype=float)
            table = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(points, count)
        else:
            table = grid[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable number in the Values: section ({error})") from None
    return table, end


def read_plots(path):
    """All plots of an ngspice raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no Title: line at the start)")

    plots = []
    position = 0
    while position < len(data):
        waves, position = _parse_plot(data, position, path)
        plots.append(waves)
        while data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_raw(path, plotname=None):
    """One plot of a raw file as Waveforms.

    Without plotname the first transient plot is taken, or the last plot if there is
    none. With plotname the first plot whose name contains it (any case) is taken.
    """
    plots = read_plots(path)
    if plotname is None:
        for waves in plots:
            if waves.plotname.lower().startswith("transient"):
                return waves
        return plots[-1]
    for waves in plots:
        if plotname.lower() in waves.plotname.lower():
            return waves
    names = ", ".join(repr(waves.plotname) for waves in plots)
    raise RawFileError(f"{path}: no plot named like {plotname!r} (plots: {names})")
