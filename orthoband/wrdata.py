"""ngspice wrdata reader."""

import math
import os

import numpy as np


def _column_plan(columns):
    """Group column names into vectors, pairing NAME.re with NAME.im."""
    if isinstance(columns, str) or columns is None:
        raise ValueError("columns must be a sequence of column names")
    names = list(columns)
    if not names:
        raise ValueError("columns is empty")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"column name {name!r} is not a name")

    plan = []
    index = 0
    while index < len(names):
        name = names[index]
        if name.endswith(".re"):
            base = name[:-3]
            if index + 1 >= len(names) or names[index + 1] != base + ".im":
                raise ValueError(f"column {name} must be followed by {base}.im")
            plan.append((base, (index, index + 1)))
            index += 2
        elif name.endswith(".im"):
            raise ValueError(f"column {name} has no {name[:-3]}.re before it")
        else:
            plan.append((name, (index,)))
            index += 1
    return plan


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into named numpy arrays.

    columns names every column of the file in order. ngspice writes the
    scale ahead of each vector unless wr_singlescale is set, and a complex
    vector as two columns, real then imaginary. Name such a pair NAME.re and
    NAME.im to get one complex array NAME. A name that appears more than once
    (a repeated scale) must hold the same values each time. One header line
    from wr_vecnames is accepted.
    """
    plan = _column_plan(columns)
    width = len(list(columns))

    if path is None:
        raise ValueError("no wrdata file given")
    path = os.fspath(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None

    # Drop trailing blank lines and one header line
    while lines and not lines[-1].strip():
        lines.pop()
    first = 0
    if lines:
        tokens = lines[0].split()
        if tokens and not any(_is_number(token) for token in tokens):
            if len(tokens) != width:
                raise ValueError(f"{path}: header has {len(tokens)} names, expected {width}")
            first = 1

    # Parse every data line
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        tokens = line.split()
        if len(tokens) != width:
            raise ValueError(f"{path} line {number}: {len(tokens)} columns, expected {width}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data lines")
    table = np.array(rows, dtype=float)

    # Assemble the named vectors
    result = {}
    for name, indices in plan:
        if len(indices) == 2:
            vector = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            vector = table[:, indices[0]].copy()
        if name in result:
            if result[name].shape != vector.shape or not np.array_equal(result[name], vector):
                raise ValueError(f"{path}: repeated column {name} differs from its first copy")
            continue
        result[name] = vector
    return result
