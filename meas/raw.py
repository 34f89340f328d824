"""ngspice raw files, ascii or binary, real transient data."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def _header(lines_iter):
    fields = {}
    names = []
    for raw_line in lines_iter:
        line = raw_line.decode("latin-1").rstrip("\r\n")
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "0"))
            if count < 2:
                raise RawError("raw file declares fewer than two variables")
            for _ in range(count):
                entry = next(lines_iter, None)
                if entry is None:
                    raise RawError("raw file ends inside its variable list")
                parts = entry.decode("latin-1").split()
                if len(parts) < 2:
                    raise RawError(f"garbled variable line: {entry!r}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            return fields, names, line.split(":")[0].lower()
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    raise RawError("raw file has no Values or Binary section")


def read_raw(path):
    """Return {name: array} for the first plot of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"missing raw file {path}")
    data = path.read_bytes()
    lines = iter(data.splitlines(keepends=True))
    fields, names, kind = _header(lines)
    if "complex" in fields.get("flags", ""):
        raise RawError("complex data is not supported")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError("raw file has no point count") from None
    count = len(names)

    if kind == "binary":
        marker = data.index(b"Binary:\n") + len(b"Binary:\n")
        needed = points * count * 8
        body = data[marker:marker + needed]
        if len(body) < needed:
            raise RawError(f"raw file truncated: {len(body)} of {needed} bytes")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = b"".join(lines).split()
        # each point starts with its index
        if len(tokens) < points * (count + 1):
            raise RawError(f"raw file truncated: {len(tokens)} values for {points} points")
        try:
            table = np.array(tokens[:points * (count + 1)], dtype=float)
        except ValueError as error:
            raise RawError(f"garbled value in raw file: {error}") from None
        table = table.reshape(points, count + 1)
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawError("raw file point indices are out of order")
        values = table[:, 1:]

    if not np.all(np.isfinite(values)):
        raise RawError("raw file holds non-finite values")
    result = {name: values[:, index].copy() for index, name in enumerate(names)}
    time = result.get("time")
    if time is not None and np.any(np.diff(time) < 0):
        raise RawError("time runs backwards in raw file")
    return result


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise RawError(f"raw file has no vector {name}")
    return waves[key]
