import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NON_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


def read_wrdata(path, vectors=None):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays keyed by vector name."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: byte {error.start} is not ASCII") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: line 1: blank, expected vector names")
    if NUMBER.fullmatch(names[0]) or NON_FINITE.fullmatch(names[0]):
        raise ValueError(f"{path}: line 1: no header of vector names (set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise ValueError(f"{path}: line 1: first column is {names[0]!r}, not time")
    if len(names) < 2:
        raise ValueError(f"{path}: line 1: no vector after time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: line 1: repeated vector names {repeated}")

    if vectors is None:
        wanted = names[1:]
    elif isinstance(vectors, str):
        raise ValueError(f"vectors must be a list of names, not the string {vectors!r}")
    else:
        wanted = [name for name in vectors if name != "time"]
        missing = [name for name in wanted if name not in names[1:]]
        if missing:
            raise ValueError(f"{path}: no vector {missing} (file has {names[1:]})")

    # ROWS
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, at least 2 needed")
    row_pattern = re.compile(r"\s*" + r"\s+".join([NUMBER.pattern] * len(names)) + r"\s*")
    for number, line in enumerate(lines[1:], start=2):
        if not row_pattern.fullmatch(line):
            _reject_row(path, number, line, len(names))
    table = np.array([float(field) for field in " ".join(lines[1:]).split()]).reshape(-1, len(names))

    # A printed exponent beyond the double range (1e999) parses as inf.
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        raise ValueError(f"{path}: line {bad[0][0] + 2}: value out of range")

    # TIME ORDER
    # Equal neighbouring times are allowed, because wrdata prints 9 significant
    # digits by default and two close steps of a long run can print alike.
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        index = backwards[0] + 1
        raise ValueError(f"{path}: line {index + 2}: time {time[index]:.9e} is before the previous row")
    if not time[-1] > time[0]:
        raise ValueError(f"{path}: time does not advance")

    result = {"time": time.copy()}
    for name in wanted:
        result[name] = table[:, names.index(name)].copy()
    return result


def _reject_row(path, number, line, columns):
    """Raise a ValueError that names the fault in one data row."""
    fields = line.split()
    if len(fields) != columns:
        raise ValueError(f"{path}: line {number}: {len(fields)} columns, header has {columns}")
    for field in fields:
        if NON_FINITE.fullmatch(field):
            raise ValueError(f"{path}: line {number}: non-finite value {field!r}")
        if not NUMBER.fullmatch(field):
            raise ValueError(f"{path}: line {number}: {field!r} is not a number")
    raise ValueError(f"{path}: line {number}: garbled row")
