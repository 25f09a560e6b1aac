"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


def read_table(path, scale="frequency"):
    """Read a whole wrdata table and return its header names and its values.

    The first header name is the scale and every other name stands for one
    column, so a complex vector shows up as its name twice in a row.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # ngspice writes vector names in lower case whatever the deck says
    header = lines[0].lower().split()
    if not header:
        raise ValueError(f"{path}:1: blank header line")
    if any(_is_number(name) for name in header):
        raise ValueError(
            f"{path}:1: header holds numbers, not vector names "
            "(the bench must set wr_vecnames)"
        )
    if header[0] != scale:
        raise ValueError(
            f"{path}:1: scale is {header[0]!r}, expected {scale!r} "
            "(wrong plot)"
        )

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where the header "
                f"has {len(header)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(
                f"{path}:{number}: text where a number belongs: {line.strip()!r}"
            ) from None
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise ValueError(
            f"{path}:{row + 2}: {table[row, column]} in column "
            f"{column + 1} ({header[column]})"
        )

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(
            f"{path}:{row + 2}: scale {header[0]} does not increase "
            f"({table[row - 1, 0]:g} then {table[row, 0]:g})"
        )

    return header, table


def read_wrdata(path, names, real=False, scale="frequency"):
    """Return the scale and a dict of the named vectors from a wrdata table.

    With real=False (ac tables) a name written twice in a row is one complex
    vector and a name written once a real vector. With real=True every column
    is a real vector of its own. Use that for noise tables, where ngspice never
    writes complex pairs but a device model may give two vectors one name.
    """
    if isinstance(names, str):
        names = [names]
    header, table = read_table(path, scale)

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if not real and index + 1 < len(header) and header[index + 1] == name:
            columns.setdefault(name, []).append(
                table[:, index] + 1j * table[:, index + 1]
            )
            index += 2
        else:
            columns.setdefault(name, []).append(table[:, index])
            index += 1

    vectors = {}
    for name in names:
        found = columns.get(name.lower(), [])
        if not found:
            raise ValueError(
                f"{path}: no vector {name!r} (the file has {', '.join(columns)})"
            )
        if len(found) > 1:
            raise ValueError(
                f"{path}: vector {name!r} appears {len(found)} times"
            )
        vectors[name] = found[0]

    return table[:, 0], vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
