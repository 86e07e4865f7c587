"""Reading ngspice wrdata files and finding level crossings."""

from pathlib import Path

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _header_layout(header):
    """Column layout from a wr_vecnames header: scale name and (name, column, is_complex) per vector."""
    scale = header[0]
    starts = [index for index, token in enumerate(header) if token == scale]
    if len(starts) > 1:
        # one scale column ahead of every vector
        groups = [header[start:stop] for start, stop in zip(starts, starts[1:] + [len(header)])]
        columns = []
        for start, group in zip(starts, groups):
            if len(group) == 2:
                columns.append((group[1], start + 1, False))
            elif len(group) == 3 and group[1] == group[2]:
                columns.append((group[1], start + 1, True))
            else:
                raise ValueError(f"header group {' '.join(group)!r} is neither a real nor a complex vector")
        return columns

    # single scale column
    columns = []
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, index, True))
            index += 2
        else:
            columns.append((name, index, False))
            index += 1
    if not columns:
        raise ValueError("header names no vector")
    return columns


def _bare_layout(data, names, complex_vectors):
    """Column layout of a file without a header, from its width and the number of names."""
    count = len(names)
    width = data.shape[1]
    step = 2 if complex_vectors else 1
    if width == (step + 1) * count:
        single = False
    elif width == step * count + 1:
        single = True
    else:
        kind = "complex" if complex_vectors else "real"
        raise ValueError(f"{width} columns do not hold {count} {kind} vectors in any wrdata layout")

    if single:
        columns = [(name, 1 + step * index, complex_vectors) for index, name in enumerate(names)]
    else:
        columns = [(name, (step + 1) * index + 1, complex_vectors) for index, name in enumerate(names)]

    # A header-less file that mixes real and complex vectors can pass for a complex
    # single-scale one, with a repeated scale column read as data. Refuse it then.
    if complex_vectors and single and count > 1:
        for column in range(1, width):
            if np.array_equal(data[:, column], data[:, 0]):
                raise ValueError("column layout is ambiguous (mixed real and complex vectors?): write the file with wr_vecnames")
    return columns, single


def _scale_columns(columns, single):
    if single:
        return [0]
    return [column - 1 for _, column, _ in columns]


def read_wrdata(path, names, complex=False):
    """Read an ngspice wrdata file and return (scale, {name: vector}).

    With a wr_vecnames header the names are looked up in it (case-insensitive), and the
    header tells real from complex vectors. Without one, names must list every vector of
    the file in the order written, and complex says whether they are all complex (AC).
    Complex vectors come back as complex arrays. Raises FileNotFoundError for a missing
    file and ValueError for an empty or garbled one.
    """
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError("no vector names given")
    lines = [line.split() for line in path.read_text().splitlines()]
    numbered = [(number, fields) for number, fields in enumerate(lines, start=1) if fields]
    if not numbered:
        raise ValueError(f"{path}: empty file")

    header = None
    first_fields = numbered[0][1]
    numeric = [_is_number(token) for token in first_fields]
    if not any(numeric):
        header = [token.lower() for token in first_fields]
        numbered = numbered[1:]
        if not numbered:
            raise ValueError(f"{path}: header but no data")

    width = len(header) if header else len(numbered[0][1])
    for number, fields in numbered:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where {width} expected")
    try:
        data = np.array([fields for _, fields in numbered], dtype=float)
    except ValueError:
        for number, fields in numbered:
            bad = [token for token in fields if not _is_number(token)]
            if bad:
                raise ValueError(f"{path}:{number}: non-numeric field {bad[0]!r}") from None
        raise
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}:{numbered[row][0]}: non-finite value")

    if header:
        columns = _header_layout(header)
        single = header.count(header[0]) == 1
    else:
        columns, single = _bare_layout(data, names, complex)

    # a repeated scale column must match the first one
    scale = data[:, 0]
    for column in _scale_columns(columns, single):
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path}: scale column {column + 1} differs from the first")

    steps = np.diff(scale)
    if len(steps) and not (np.all(steps > 0) or np.all(steps < 0)):
        wrong = steps <= 0 if steps[0] > 0 else steps >= 0
        row = int(np.argmax(wrong)) + 1
        raise ValueError(f"{path}:{numbered[row][0]}: scale is not monotonic")

    by_name = {}
    for name, column, is_complex in columns:
        by_name.setdefault(name.lower(), (column, is_complex))
    vectors = {}
    for name in names:
        key = name.lower()
        if key not in by_name:
            where = "header" if header else "names"
            raise ValueError(f"{path}: vector {name!r} not in the {where}")
        column, is_complex = by_name[key]
        if is_complex:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    return scale.copy(), vectors


def crossings(t, v, level, direction):
    """Interpolated times where v crosses level: rising (+1), falling (-1) or either (0).

    Samples lying exactly on the level belong to neither side, so touching the level and
    turning back is no crossing, and a run of samples on the level crosses at its first sample.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, not {direction!r}")
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional and of equal length")
    if len(t) < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("non-finite sample or level")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")

    side = np.sign(v - level)
    off = np.flatnonzero(side)
    if len(off) < 2:
        return np.empty(0)
    before, after = off[:-1], off[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]
    rising = side[after] > 0
    if direction == 1:
        before, after = before[rising], after[rising]
    elif direction == -1:
        before, after = before[~rising], after[~rising]

    times = np.empty(len(before))
    adjacent = after == before + 1
    low, high = before[adjacent], after[adjacent]
    fraction = (level - v[low]) / (v[high] - v[low])
    times[adjacent] = t[low] + fraction * (t[high] - t[low])
    times[~adjacent] = t[before[~adjacent] + 1]
    return times


def simplify(t, curves, tolerance):
    """Indices of samples that keep every curve within tolerance of its straight-line replay.

    The first and last samples are always kept. Each curve is reduced on its own by
    Douglas-Peucker (the sample farthest from the chord is kept, and the two halves are
    split again until every sample lies within tolerance of its chord), and the union of
    the kept samples serves all curves, so one time axis can replay them all as PWL sources.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("need a one-dimensional time axis of at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("t is not finite and strictly increasing")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance {tolerance!r} is not a positive number")
    if not curves:
        raise ValueError("no curves given")

    keep = np.zeros(len(t), dtype=bool)
    keep[[0, -1]] = True
    for values in curves:
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise ValueError("a curve is not finite or not as long as t")
        spans = [(0, len(t) - 1)]
        while spans:
            first, last = spans.pop()
            if last - first < 2:
                continue
            inner = np.arange(first + 1, last)
            slope = (values[last] - values[first]) / (t[last] - t[first])
            error = np.abs(values[inner] - (values[first] + slope * (t[inner] - t[first])))
            worst = int(np.argmax(error))
            if error[worst] > tolerance:
                middle = int(inner[worst])
                keep[middle] = True
                spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)
