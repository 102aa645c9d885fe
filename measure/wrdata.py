import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the scale name (the first header
    field, such as time or frequency) and by every requested vector name.
    Names are matched without regard to case, as SPICE treats them. Rows that
    repeat the previous scale value are dropped, keeping the last of each run.
    """
    if isinstance(names, (str, bytes)):
        raise ValueError("names must be a list of vector names, not a single string")
    names = list(names)
    if not all(isinstance(name, str) for name in names):
        raise ValueError(f"names must be strings, got {names!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such data file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: empty file, or no header on its first line")

    # header
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: the first line is not a header of vector names "
                         f"(wr_vecnames must be set before wrdata)")
    columns = {}
    for name in [header[0]] + names:
        matches = [i for i, field in enumerate(header) if field.lower() == name.lower()]
        if not matches:
            raise ValueError(f"{path}: no vector {name!r} in the header "
                             f"(found: {' '.join(header)})")
        if len(matches) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(matches)} times in the "
                             f"header (a complex vector is written as two columns, so "
                             f"write its magnitude or dB instead)")
        columns[name] = matches[0]

    # rows
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, needs at least 2")
    rows = np.empty((len(lines) - 1, len(header)))
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}, line {number}: NaN or inf in {line.strip()!r}")
        rows[number - 2] = values

    # scale
    # wrdata prints nine significant digits, so the femtosecond steps that
    # ngspice takes at a breakpoint print as equal times. Of each run of equal
    # scale values the last row is kept, as it holds the state after the edge.
    scale = rows[:, 0]
    step = np.diff(scale)
    back = np.flatnonzero(step < 0)
    if back.size:
        number = back[0] + 3
        raise ValueError(f"{path}, line {number}: {header[0]} steps back "
                         f"from {scale[back[0]]:.9g} to {scale[back[0] + 1]:.9g}")
    rows = rows[np.append(step > 0, True)]
    if len(rows) < 2:
        raise ValueError(f"{path}: {header[0]} holds a single distinct value")

    return {name: rows[:, column].copy() for name, column in columns.items()}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
