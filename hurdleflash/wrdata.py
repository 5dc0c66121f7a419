"""Reader for ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file that cannot be read as a whole."""


def _parse_rows(path):
    header = None
    rows = []
    blank_seen = False
    with open(path, encoding="ascii", errors="strict") as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                blank_seen = bool(rows)
                continue

            # a second block is a swept vector, which we never write
            if blank_seen:
                raise WrdataError(f"{path}:{number}: data after a blank line")

            values = []
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    value = None
                values.append(value)

            if all(value is None for value in values) and header is None and not rows:
                header = fields
                continue
            if any(value is None for value in values):
                raise WrdataError(f"{path}:{number}: text in a number column: {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise WrdataError(f"{path}:{number}: value not finite: {line.strip()!r}")
            if rows and len(values) != len(rows[0]):
                raise WrdataError(
                    f"{path}:{number}: {len(values)} columns, {len(rows[0])} expected")
            rows.append(values)

    if not rows:
        raise WrdataError(f"{path}: no data")
    if header is not None and len(header) != len(rows[0]):
        raise WrdataError(f"{path}: {len(header)} names for {len(rows[0])} columns")
    return header, np.array(rows, dtype=float)


def _columns_from_header(path, header, data):
    scale = header[0]
    columns = {scale: data[:, 0]}
    order = [scale]
    index = 1
    while index < len(header):
        name = header[index]
        if name == scale:
            # paired layout: every vector repeats the scale
            if not np.array_equal(data[:, index], data[:, 0]):
                raise WrdataError(f"{path}: scale column {index + 1} differs from the first")
            index += 1
            continue
        if name in columns:
            raise WrdataError(f"{path}: vector {name} written twice")
        if index + 1 < len(header) and header[index + 1] == name:
            # complex vector: real and imaginary columns under one name
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        order.append(name)
    return columns, order


def _columns_from_names(path, names, data):
    count = len(names)
    width = data.shape[1]
    if width == 2 * count:
        scales = data[:, 0::2]
        if not np.all(scales == scales[:, :1]):
            raise WrdataError(f"{path}: paired scale columns differ, or names do not match")
        values = data[:, 1::2]
    elif width == count + 1:
        values = data[:, 1:]
    else:
        raise WrdataError(f"{path}: {width} columns do not fit {count} names")
    columns = {"time": data[:, 0]}
    columns.update({name: values[:, i] for i, name in enumerate(names)})
    return columns


def read_wrdata(path, names=None):
    """Vectors of a wrdata file as a dict of arrays, the scale included.

    With a header (set wr_vecnames) the keys are the header names, the scale
    under its own name (time, frequency); names then picks vectors, matched
    without regard to case, and keys them as given. Without a header, names
    must list every vector in the order written, and the scale is "time".
    Both the paired and the single-scale layout are read.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    header, data = _parse_rows(path)

    if header is None:
        if not names:
            raise WrdataError(f"{path}: no header line, so vector names must be given")
        return _columns_from_names(path, list(names), data)

    columns, order = _columns_from_header(path, header, data)
    if names is None:
        return columns

    scale = order[0]
    lookup = {name.lower(): name for name in order}
    selected = {scale: columns[scale]}
    for name in names:
        if name.lower() not in lookup:
            raise KeyError(f"{path}: no vector {name}; it has {', '.join(order[1:])}")
        selected[name] = columns[lookup[name.lower()]]
    return selected
