"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


def text_lines(path):
    """The non-blank lines of a wrdata file, which must exist and hold some."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    return lines


def numeric_rows(path, lines, width):
    """The data lines below a header as an array of finite numbers, width columns each."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    return data


def read(path, names=None):
    """Return a dict of vector name -> numpy array, with the scale under 'time'.

    Vector names are compared in lower case, as ngspice writes them.
    """
    path = Path(path)
    lines = text_lines(path)

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: first line must name the vectors, starting with time")
    columns = ["time"] + [name.lower() for name in header[1:]]
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: repeated vector name in {header}")

    data = numeric_rows(path, lines[1:], len(columns))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 3
        raise ValueError(f"{path}:{where}: time does not increase")

    waves = {name: data[:, index] for index, name in enumerate(columns)}

    if names is not None:
        missing = [name for name in names if name.lower() not in waves]
        if missing:
            raise ValueError(f"{path}: missing vector(s) {', '.join(missing)}; file has {', '.join(columns[1:])}")
        waves = {"time": time} | {name: waves[name.lower()] for name in names}
    return waves


def read_final(path):
    """Time and values of every vector in the last row of a wrdata file of all vectors.

    ngspice lists the scale a second time among all vectors, so a repeated time column is
    allowed where read refuses it.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise ValueError(f"{path}: first line must name the vectors, starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ValueError(f"{path}: time does not increase")
    values = rows[-1]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or infinite value in the last row")

    final = {}
    for name, value in zip(names[1:], values[1:]):
        if name == "time":
            if value != values[0]:
                raise ValueError(f"{path}: the repeated time column differs")
            continue
        if name in final:
            raise ValueError(f"{path}: repeated vector name {name}")
        final[name] = value
    return values[0], final
