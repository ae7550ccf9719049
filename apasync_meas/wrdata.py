# ==============================================================================
# wrdata.py                    reader for ngspice wrdata tables
# ==============================================================================
"""Reader for tables written by ngspice wrdata.

The bench must set ``wr_singlescale`` and ``wr_vecnames``, so the table has
one header line (the scale first, then the vectors as named in the wrdata
command) and one row of numbers per point.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasError, read_text


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def _key(name):
    return "".join(name.split()).lower()


@dataclass(frozen=True)
class Record:
    source: str
    names: tuple
    data: np.ndarray

    @property
    def scale(self):
        return self.data[:, 0]

    def __len__(self):
        return self.data.shape[0]

    def column(self, name):
        """Column by name, ignoring case and blanks, so out finds v(out)."""
        keys = [_key(item) for item in self.names]
        wanted = _key(name)
        candidates = [wanted, f"v({wanted})"]
        if wanted.startswith("v(") and wanted.endswith(")") and "," not in wanted:
            candidates.append(wanted[2:-1])

        for candidate in candidates:
            if candidate in keys:
                return self.data[:, keys.index(candidate)]
        raise MeasError(
            f"{self.source}: no column {name!r}, found {', '.join(self.names)}")

    def __getitem__(self, name):
        return self.column(name)


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def parse_wrdata(text, source="<text>", names=None):
    """Parse wrdata text.

    Names, when given, are used for a table that has no header line.
    """
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasError(f"{source}: empty file")

    header_number, header = lines[0]
    if _numbers(header) is None:
        names = tuple(header)
        lines = lines[1:]
    elif names is None:
        raise MeasError(
            f"{source}: line {header_number} is numbers, expected a header "
            "of vector names (set wr_vecnames)")
    names = tuple(names)

    keys = [_key(name) for name in names]
    for name in names:
        if keys.count(_key(name)) > 1:
            raise MeasError(f"{source}: column {name!r} appears twice")

    if not lines:
        raise MeasError(f"{source}: empty record, header only")

    # rows
    for number, fields in lines:
        if len(fields) != len(names):
            raise MeasError(
                f"{source}: line {number} has {len(fields)} fields, "
                f"expected {len(names)}: {' '.join(fields)[:80]!r}")
    try:
        data = np.array([field for _, fields in lines for field in fields], dtype=float)
    except ValueError:
        number, fields = next(line for line in lines if _numbers(line[1]) is None)
        raise MeasError(
            f"{source}: line {number} is not numeric: {' '.join(fields)[:80]!r}") from None
    data = data.reshape(len(lines), len(names))

    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        number = lines[int(np.argmin(finite))][0]
        raise MeasError(f"{source}: line {number} holds a non-finite value")

    # scale order
    # A fine step cap leaves several points at one time where a source has a
    # corner. The last of them is kept, and a time that runs back fails.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        index = int(np.flatnonzero(step < 0)[0]) + 1
        number = lines[index][0]
        raise MeasError(
            f"{source}: {names[0]} runs backwards at line {number} "
            f"({data[index - 1, 0]:.6g} then {data[index, 0]:.6g})")
    kept = np.append(step > 0, True)
    if np.count_nonzero(kept) < 2 and len(data) > 1:
        raise MeasError(f"{source}: every point sits at one {names[0]}")
    data = data[kept]

    return Record(source, names, data)


def read_wrdata(path, names=None):
    """Read a wrdata file, with names for a file that has no header line."""
    path = Path(path)
    return parse_wrdata(read_text(path), str(path), names)
