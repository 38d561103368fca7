"""Reader for ngspice binary raw files of a transient run."""

from pathlib import Path

import numpy as np


def read_raw(path):
    """Return the vectors of a real binary raw file of a transient run as a dict of name -> array, time first."""
    vectors = _read(path)
    path = Path(path)
    if next(iter(vectors)) != "time":
        raise ValueError(f"{path}: the first vector is not time")
    vectors["time"] = np.abs(vectors["time"])
    if len(vectors["time"]) > 1 and np.any(np.diff(vectors["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return vectors


def read_operating_point(path):
    """Return the node voltages of a binary raw file of an operating point as a dict of name -> value."""
    vectors = _read(path)
    if len(next(iter(vectors.values()))) != 1:
        raise ValueError(f"{Path(path)}: more than one point, an operating point was expected")
    return {name: float(values[0]) for name, values in vectors.items()}


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise ValueError(f"{path}: bad variable line '{line}'")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, a transient run was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header without variable or point count") from None
    if count != len(names) or not names:
        raise ValueError(f"{path}: variable list does not match its count")

    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise ValueError(f"{path}: {body.size} values where {count * points} were expected")
    table = body.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
