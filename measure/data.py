# Simulation data files
import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns of the same name (real, imaginary) and
    is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DataError(f"{path}: empty data file")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise DataError(f"{path}: no header line of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two data rows")
    columns = np.array(rows).T

    table = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    return table


def column(table, name, path="data"):
    if name not in table:
        raise DataError(f"{path}: no vector {name!r} (has {', '.join(table)})")
    return table[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
