# -----------------------------------------------------------------------------
# waves.py             ngspice wrdata file reader
# -----------------------------------------------------------------------------

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError


class WrdataError(MeasurementError):
    """A wrdata file that is missing, empty or garbled."""


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    values: dict

    def __getitem__(self, name):
        return self.values[canonical_name(name)]


def canonical_name(name):
    """Lower case, with a node voltage v(x) written as x."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def header_names(path):
    """Vector names from the header line that wr_vecnames writes."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    with path.open(errors="replace") as handle:
        tokens = handle.readline().split()
    if not tokens or len(tokens) % 2:
        raise WrdataError(f"{path}: no header line of time and vector pairs")
    if any(token.lower() != "time" for token in tokens[0::2]):
        raise WrdataError(f"{path}: header line {' '.join(tokens)!r} is not "
                          "time and vector pairs")
    return tokens[1::2]


def read_wrdata(path, names):
    """Read a wrdata file of the vectors in names, in that order.

    Each vector takes two columns (time, value). A header line written
    with wr_vecnames set is accepted and must name the same vectors.
    """
    path = Path(path)
    expected = [canonical_name(name) for name in names]
    columns = 2 * len(expected)
    if not expected or len(set(expected)) != len(expected):
        raise WrdataError(f"{path}: vector names {expected} are empty or repeated")
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")

    # optional header
    with path.open(errors="replace") as handle:
        first = handle.readline().split()
    header = bool(first) and first[0].lower() == "time"
    if header:
        found = [canonical_name(token) for token in first[1::2]]
        if len(first) != columns or found != expected:
            raise WrdataError(f"{path}: header names {found}, expected {expected}")

    # numbers, every row as wide as the first
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2, comments=None, skiprows=int(header))
    except ValueError as error:
        raise WrdataError(f"{path}: {error}") from None
    if data.size == 0:
        raise WrdataError(f"{path}: no data rows")
    if data.shape[1] != columns:
        raise WrdataError(f"{path}: {data.shape[1]} columns, expected {columns} "
                          f"for {len(expected)} vectors")
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WrdataError(f"{path}: non-finite value in data row {row + 1}, "
                          f"column {column + 1}")

    # time columns
    time = data[:, 0]
    for index in range(1, len(expected)):
        if not np.array_equal(data[:, 2 * index], time):
            raise WrdataError(f"{path}: time column of {expected[index]} "
                              "differs from the first")
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 2
        raise WrdataError(f"{path}: time decreases at data row {row}")

    # ngspice writes a breakpoint twice; the later row holds the solution
    keep = np.append(steps > 0, True)
    values = {name: data[keep, 2 * index + 1] for index, name in enumerate(expected)}
    return Waves(time=time[keep], values=values)


# -----------------------------------------------------------------------------
# binary raw files
# -----------------------------------------------------------------------------

RAW_HEADER_LIMIT = 1 << 20          # bytes searched for the Binary: line


def read_raw(path, names):
    """Read the vectors in names from a real binary raw file of ngspice.

    The file must hold exactly those vectors after time, in any order.
    Repeated breakpoints are kept, since every run of a record is compared
    point by point.
    """
    path = Path(path)
    expected = [canonical_name(name) for name in names]
    if not expected or len(set(expected)) != len(expected):
        raise WrdataError(f"{path}: vector names {expected} are empty or repeated")
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n", 0, RAW_HEADER_LIMIT)
    if marker < 0:
        raise WrdataError(f"{path}: no Binary: line, not a binary raw file")
    lines = blob[:marker].decode(errors="replace").splitlines()

    # header fields
    fields = {}
    variables = []
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            variables = [entry.split() for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise WrdataError(f"{path}: complex data, expected a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise WrdataError(f"{path}: no readable variable or point count") from None
    if len(variables) != count or any(len(entry) < 3 for entry in variables):
        raise WrdataError(f"{path}: {len(variables)} variable lines for {count} variables")
    found = [canonical_name(entry[1]) for entry in variables]
    if found[0] != "time" or sorted(found[1:]) != sorted(expected):
        raise WrdataError(f"{path}: vectors {found}, expected time and {expected}")

    # data, one row of doubles a point
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise WrdataError(f"{path}: {len(body)} data bytes for {points} points "
                          f"of {count} vectors, file cut short")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(data).all():
        raise WrdataError(f"{path}: non-finite value in the data")
    time = data[:, 0].copy()
    if (np.diff(time) < 0).any():
        raise WrdataError(f"{path}: time decreases")
    values = {name: data[:, found.index(name)].copy() for name in expected}
    return Waves(time=time, values=values)
