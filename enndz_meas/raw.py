"""Reader for ngspice raw files, binary and ASCII."""

import re

import numpy as np


class RawError(Exception):
    pass


TRANSIENT = "Transient Analysis"
_NEXT_PLOT = re.compile(rb"(?m)^Title:")
_DATA_SECTION = re.compile(rb"(?m)^(Binary|Values):\n")


def _parse_header(lines, path):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", -1))
            if count <= 0:
                raise RawError(f"{path}: variable count missing before the variable list")
            for _ in range(count):
                if index >= len(lines):
                    raise RawError(f"{path}: variable list cut short")
                parts = lines[index].split()
                index += 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"{path}: unreadable variable line {lines[index - 1]!r}")
                names.append(parts[1].lower())
            return fields, names, index
        if ":" not in line:
            raise RawError(f"{path}: unreadable header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    raise RawError(f"{path}: no variable list")


def _read_plot(data, path):
    """One plot from the start of data: (plot name, table, names, bytes used)."""
    # nearest section of either kind, because an ascii plot can come ahead of a binary one
    section = _DATA_SECTION.search(data)
    if not section:
        raise RawError(f"{path}: no Binary: or Values: section")
    # titles are the deck's first line, which may hold any text
    header = data[:section.start()].decode("utf-8", errors="replace")
    lines = header.splitlines()
    fields, names, index = _parse_header(lines, path)
    # a plot that lost its own section marker would otherwise take the next plot's data
    if index < len(lines):
        raise RawError(f"{path}: {lines[index]!r} after the variable list, where the data section should start")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: point count missing") from None
    if points <= 0:
        raise RawError(f"{path}: no points")
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read")
    start = section.end()
    width = len(names)
    if section.group(1) == b"Binary":
        need = points * width * 8
        body = data[start:start + need]
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} data bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width)
        used = start + need
        following = data[used:].lstrip()
        if following and not following.startswith(b"Title:"):
            raise RawError(f"{path}: the file holds more points than its header's count of {points}")
    else:
        following = _NEXT_PLOT.search(data, start)
        used = following.start() if following else len(data)
        table = _parse_values(data[start:used], points, width, path)
    return fields.get("plotname", "unnamed plot"), table, names, used


def read_raw(path, kind=TRANSIENT):
    """Return the one plot of a raw file, which must be of the given kind, as numpy arrays keyed by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error}") from None
    plots = []
    position = 0
    while True:
        name, table, names, used = _read_plot(data[position:], path)
        plots.append((name, table, names))
        position += used
        if not data[position:].strip():
            break
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots ({', '.join(plot[0] for plot in plots)}), one {kind} expected")
    name, table, names = plots[0]
    if name != kind:
        raise RawError(f"{path}: the plot is '{name}', where '{kind}' is expected")
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds a non-finite value")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _parse_values(body, points, width, path):
    tokens = body.decode("ascii", errors="replace").split()
    table = np.empty((points, width))
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawError(f"{path}: point {point} out of order")
            position += 1
            for column in range(width):
                table[point, column] = float(tokens[position].split(",")[0])
                position += 1
    except IndexError:
        raise RawError(f"{path}: truncated at point {point}") from None
    except ValueError:
        if position == len(tokens) - 1:
            raise RawError(f"{path}: truncated inside the last value") from None
        raise RawError(f"{path}: unreadable value near point {point}") from None
    # ngspice writes every value with the same digits, so a shorter last one was cut
    if _digits(tokens[position - 1]) != _digits(tokens[2]):
        raise RawError(f"{path}: truncated inside the last value {tokens[position - 1]!r}")
    if position != len(tokens):
        if tokens[position] == str(points):
            raise RawError(f"{path}: the file holds more points than its header's count of {points}")
        raise RawError(f"{path}: {len(tokens) - position} values after the last point")
    return table


def _digits(token):
    return len(token.lstrip("+-"))


def vector(plot, name):
    key = name.lower()
    if key not in plot:
        raise RawError(f"vector {name} missing, have {sorted(plot)}")
    return plot[key]
