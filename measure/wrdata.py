# ------------------------------------------------------------------------------
# wrdata.py  Reader and writer for ngspice wrdata files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from measure import MeasureError


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path, scale=None):
    """Return (scale, {name: array}); complex vectors fill two columns."""
    path = Path(path)
    lines = _lines(path)
    header = lines[0].split()
    columns = _columns(path, header)
    if scale is not None and header[0] != scale:
        raise MeasureError(f"{path}:1: first column is {header[0]!r}, expected {scale!r}")
    data = _rows(path, lines[1:], len(header))

    # scale order
    axis = data[:, 0]
    falls = np.nonzero(np.diff(axis) < 0)[0]
    if falls.size:
        raise MeasureError(f"{path}:{falls[0] + 3}: {header[0]} decreases")

    # vectors by name
    vectors = {}
    for name, first, width in columns:
        if width == 2:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first].copy()
    return axis, vectors


def _lines(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if not lines[0].strip():
        raise MeasureError(f"{path}:1: blank first line, expected vector names")
    return lines


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(path, header):
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{path}:1: header holds numbers; write with 'set wr_vecnames'")
    if len(header) < 2:
        raise MeasureError(f"{path}:1: header names no vector besides {header[0]!r}")

    # complex vectors take two columns
    columns = []
    seen = {header[0]}
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in seen:
            raise MeasureError(f"{path}:1: column {name!r} repeats; write with 'set wr_singlescale'")
        seen.add(name)
        columns.append((name, index, width))
        index += width
    return columns


def _rows(path, lines, width):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header names {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    # non-finite values
    data = np.array(rows, dtype=np.float64)
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}:{bad[0] + 2}: value is not finite")
    return data


# ------------------------------------------------------------------------------
# Column access
# ------------------------------------------------------------------------------

def column(vectors, name, complex_=False):
    if name not in vectors:
        have = ", ".join(vectors) or "none"
        raise MeasureError(f"no column {name!r} (columns: {have})")
    values = vectors[name]
    if np.iscomplexobj(values) != complex_:
        kind = "complex" if complex_ else "real"
        raise MeasureError(f"column {name!r} is not {kind}")
    return values


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(path, scale_name, scale, vectors):
    """Write in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=np.float64)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(np.float64))

    data = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")
