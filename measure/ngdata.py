# Reader for ngspice wrdata files

import os
import re

import numpy as np

from measure import MeasureError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}
SCALE_TOLERANCE = 1e-9


def parse_token(token, where):
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower() in NOT_FINITE:
        raise MeasureError("%s: value %s is not finite" % (where, token))
    raise MeasureError("%s: %r is not a number" % (where, token))


def read(path, vectors, complex_values=False):
    """Return the scale and one column per vector, checking every row."""
    width = 3 if complex_values else 2
    columns = width * len(vectors)

    # Read the text
    if not os.path.isfile(path):
        raise MeasureError("missing file %s" % path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError("cannot read %s (%s)" % (path, error))
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError("empty file %s (expected %s)" % (path, " ".join(vectors)))

    # Parse each row
    table = np.empty((len(lines), columns))
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(
                "%s line %d: %d columns, expected %d (%s, %s)"
                % (path, number, len(tokens), columns, " ".join(vectors),
                   "complex" if complex_values else "real"))
        for column, token in enumerate(tokens):
            where = "%s line %d column %d" % (path, number, column + 1)
            table[number - 1, column] = parse_token(token, where)

    # Check that every scale column agrees with the first
    scale = table[:, 0]
    for index in range(1, len(vectors)):
        other = table[:, index * width]
        limit = SCALE_TOLERANCE * np.maximum(np.abs(scale), np.abs(other))
        bad = np.nonzero(np.abs(other - scale) > limit)[0]
        if bad.size:
            row = bad[0]
            raise MeasureError(
                "%s line %d: scale of %s is %.10e, scale of %s is %.10e"
                % (path, row + 1, vectors[index], other[row], vectors[0], scale[row]))

    # Reject a scale that steps back, as a second sweep appended to the file would
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = np.nonzero(steps <= 0)[0][0] + 2
        raise MeasureError("%s line %d: scale does not increase" % (path, row))

    # Split the vectors
    values = []
    for index in range(len(vectors)):
        start = index * width + 1
        if complex_values:
            values.append(table[:, start] + 1j * table[:, start + 1])
        else:
            values.append(table[:, start].copy())
    return scale, values


def point(scale, target, path, what):
    """Index of the scale point at target, within float rounding."""
    hits = np.nonzero(np.abs(scale - target) <= 1e-6 * abs(target))[0]
    if hits.size == 0:
        raise MeasureError("%s: no point at %s" % (path, what))
    return hits[0]


def span(scale, low, high):
    """Indices of the scale points from low to high inclusive, within float rounding."""
    slack = 1e-6 * max(abs(low), abs(high))
    return np.nonzero((scale >= low - slack) & (scale <= high + slack))[0]
