"""Reader for ngspice's binary raw files (real transient data)."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path, scale="time"):
    """Return {vector name: array}, names in lower case, the sweep under its own name (time for a transient)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if len(names) != count or names[:1] != [scale]:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared, first {names[:1]}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise RawError(f"{path}: {len(body)} bytes of data, {points * count * 8} expected")
    table = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    if scale == "time":
        waves["time"] = np.abs(waves["time"])
    return waves
