import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


class Table:
    def __init__(self, names, columns, source):
        self.names = names
        self.columns = columns
        self.source = source

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.columns[self.names[0]])

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.columns[self.names[0]]

    def require(self, name, kind=None):
        if name not in self.columns:
            found = " ".join(self.names)
            raise WrdataError(f"{self.source}: no column {name} (found {found})")
        values = self.columns[name]
        if kind == "complex" and not np.iscomplexobj(values):
            raise WrdataError(f"{self.source}: column {name} is real, a complex pair was expected")
        if kind == "real" and np.iscomplexobj(values):
            raise WrdataError(f"{self.source}: column {name} is complex, a real one was expected")
        return values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _group_header(tokens, source):
    # adjacent repeats are the real and imaginary halves of one vector
    groups = []
    seen = set()
    index = 0
    while index < len(tokens):
        name = tokens[index]
        width = 1
        while index + width < len(tokens) and tokens[index + width] == name:
            width += 1
        if width > 2:
            raise WrdataError(f"{source}: header names {name} {width} times in a row")
        if name in seen:
            # without wr_singlescale ngspice repeats the scale before every vector
            raise WrdataError(
                f"{source}: header repeats {name} apart from its pair (was wr_singlescale set?)")
        seen.add(name)
        groups.append((name, index, width))
        index += width
    return groups


def parse(text, source="<text>"):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            lines.append((number, stripped.split()))

    if not lines:
        raise WrdataError(f"{source}: empty file")

    header_line, header = lines[0]
    if any(_is_number(token) for token in header):
        raise WrdataError(f"{source}: line {header_line} is not a header of vector names")

    groups = _group_header(header, source)
    if groups[0][2] != 1:
        raise WrdataError(f"{source}: the scale {groups[0][0]} must be a single real column")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WrdataError(
                f"{source}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{source}: line {number} has a non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise WrdataError(f"{source}: line {number} has a non-finite value")
        rows.append(row)

    if not rows:
        raise WrdataError(f"{source}: header but no data rows")

    data = np.array(rows, dtype=float)
    columns = {}
    for name, index, width in groups:
        if width == 2:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index].copy()

    return Table([name for name, _, _ in groups], columns, source)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WrdataError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read ({error})") from None
    return parse(text, str(path))
