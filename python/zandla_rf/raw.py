"""Reader for ngspice ASCII raw files (set filetype=ascii, write)."""

from pathlib import Path

import numpy as np


def read_raw(path):
    """Return the plot's vectors by name from a real-valued ASCII raw file.

    Unlike a wrdata table, a raw file keeps names with spaces intact, which
    some OSDI devices give their noise sources.
    """
    names, table = read_raw_table(path)
    vectors = {}
    for index, name in enumerate(names):
        if name in vectors:
            raise ValueError(f"{path}: vector {name!r} appears twice")
        vectors[name] = table[:, index]
    return vectors


def read_raw_table(path):
    """Vector names, in file order and repeats kept, and a points by vectors table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()

    fields = {}
    number = 0
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    if "real" not in fields.get("Flags", ""):
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable variable or point count") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables, {points} points")

    # variables: tab, index, tab, name, tab, type
    names = []
    for offset in range(count):
        parts = lines[number + 1 + offset].split("\t") if number + 1 + offset < len(lines) else []
        if len(parts) != 4 or parts[1] != str(offset):
            raise ValueError(f"{path}:{number + 2 + offset}: bad variable line")
        names.append(parts[2])
    start = number + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise ValueError(f"{path}:{start + 1}: no Values section")

    # values: the point index before the first value of each point
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(
            f"{path}: {len(tokens)} numbers where {points} points of {count} "
            "variables need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: text where a number belongs") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or inf among the values")
    return names, table
