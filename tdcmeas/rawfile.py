# ----------------------------------------------------------------------------
# rawfile.py    ngspice raw file reader
# ----------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the plots of an ngspice raw file as a list of {name: array}."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise RawError(f"{path}: empty raw file")
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(path, data, position)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def vectors(path):
    """The last plot of the file, the one a single transient leaves."""
    return read(path)[-1]


def _plot(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut off")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut off")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    variables, points = _count(path, header, "no. variables"), _count(path, header, "no. points")
    if len(names) != variables:
        raise RawError(f"{path}: {len(names)} variable names for {variables} variables")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read")

    # binary: one float64 a value, point by point
    if key == "binary":
        size = variables * points * 8
        if position + size > len(data):
            raise RawError(f"{path}: truncated, {len(data) - position} of {size} bytes")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
        return {name: table[:, column].copy() for column, name in enumerate(names)}, position + size

    # ascii, one plot to the end of the file: index, then one value a line
    words = data[position:].decode("latin-1").split()
    need = points * (variables + 1)
    if len(words) < need:
        raise RawError(f"{path}: truncated, {len(words)} of {need} values")
    try:
        table = np.array(words[:need], dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError as error:
        raise RawError(f"{path}: garbled value ({error})") from None
    if len(words) > need:
        raise RawError(f"{path}: {len(words) - need} values past the last point")
    return {name: table[:, column].copy() for column, name in enumerate(names)}, len(data)


def _count(path, header, key):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
    if value <= 0:
        raise RawError(f"{path}: '{key}' is {value}")
    return value
