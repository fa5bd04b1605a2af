"""Reader for ngspice wrdata files."""

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict of 1-D float arrays keyed by the header's names, the first
    of which must be `time`.
    """
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: missing header (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise ValueError(f"{path}: header has no vector after time")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated name in header")

    # data rows
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: {len(fields)} fields where the header has {len(names)} "
                f"on line {number}")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two time points")
    try:
        data = np.array([fields for _, fields in lines[1:]], dtype=float)
    except ValueError:
        bad = [number for number, fields in lines[1:] if not all(map(_is_number, fields))]
        raise ValueError(f"{path}: non-numeric field on line {bad[0] if bad else '?'}") from None
    if not np.all(np.isfinite(data)):
        number = lines[1 + int(np.argmax(~np.all(np.isfinite(data), axis=1)))][0]
        raise ValueError(f"{path}: NaN or inf on line {number}")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0))
        raise ValueError(f"{path}: time decreases on line {lines[index + 2][0]}")
    return {name: data[:, column].copy() for column, name in enumerate(names)}
