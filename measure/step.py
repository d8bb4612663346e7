# Settling of the LNA current after a gain step

import os

import numpy as np

from measure import MeasureError, main, progress
from measure import settle
from measure.ngdata import read, span

VECTORS = ["v(lgdrive)", "v(xdut.xlna.mid)", "ilna"]
UP = 50e-9
DOWN = 400e-9
END = 750e-9
EDGE = 1e-9
FINAL_WINDOW = 50e-9
BAND = 0.02
DRIVE_TOLERANCE = 0.01
MIN_DRIVE_V = 0.5
MIN_STEP = 0.25


def check_drive(time, drive, path):
    """The high level of the lowgain drive, after checking that it steps where the bench puts it."""
    # Check the span of the record
    if time[0] > 1e-6 * END or time[-1] < END * (1 - 1e-6):
        raise MeasureError("%s: record runs from %.4g to %.4g ns, expected 0 to %.4g ns"
                           % (path, time[0] * 1e9, time[-1] * 1e9, END * 1e9))

    # Read the high level between the edges
    high_points = span(time, UP + EDGE, DOWN)
    low_points = np.concatenate([span(time, 0.0, UP), span(time, DOWN + EDGE, END)])
    if high_points.size < settle.MIN_WINDOW_POINTS or low_points.size < 2 * settle.MIN_WINDOW_POINTS:
        raise MeasureError("%s: too few points around the edges at %.4g and %.4g ns"
                           % (path, UP * 1e9, DOWN * 1e9))
    high = float(np.mean(drive[high_points]))
    if high < MIN_DRIVE_V:
        raise MeasureError("%s: v(lgdrive) reaches only %.4g V between %.4g and %.4g ns"
                           % (path, high, UP * 1e9, DOWN * 1e9))

    # Check that it holds each level away from the edges
    limit = DRIVE_TOLERANCE * high
    for points, level, name in ((high_points, high, "high"), (low_points, 0.0, "low")):
        bad = points[np.abs(drive[points] - level) > limit]
        if bad.size:
            raise MeasureError("%s: v(lgdrive) is %.4g V at %.4g ns, where the bench holds it %s "
                               "(edges at %.4g and %.4g ns)"
                               % (path, drive[bad[0]], time[bad[0]] * 1e9, name, UP * 1e9, DOWN * 1e9))
    return high


def settling(time, current, start, stop, path, name):
    return settle.settling(time, current, start, stop, FINAL_WINDOW, BAND, path,
                           "LNA current after the %s edge" % name, direction="into the drain")


def measure(directory):
    path = os.path.join(directory, "step.dat")
    progress("step: reading %s" % path)
    time, (drive, mid, current) = read(path, VECTORS)
    high = check_drive(time, drive, path)
    progress("step: %d points, lowgain drive at %.4g V from %.4g to %.4g ns"
             % (time.size, high, UP * 1e9, DOWN * 1e9))

    # Time the settling after each edge, up into low gain and down into high gain
    low_current, settle_up = settling(time, current, UP, DOWN, path, "up")
    high_current, settle_down = settling(time, current, DOWN, END, path, "down")
    progress("step: up %.4g ns to %.4g mA, down %.4g ns to %.4g mA"
             % (settle_up * 1e9, low_current * 1e3, settle_down * 1e9, high_current * 1e3))
    if high_current - low_current < MIN_STEP * high_current:
        raise MeasureError("%s: LNA current is %.4g mA in high gain and %.4g mA in low gain, no gain step"
                           % (path, high_current * 1e3, low_current * 1e3))

    # Find the lowest point of mid while the cascode lines cross
    after_edge = span(time, UP, END)

    return [
        ("settle_up_ns", settle_up * 1e9, "%.3f"),
        ("settle_down_ns", settle_down * 1e9, "%.3f"),
        ("settle_ns", max(settle_up, settle_down) * 1e9, "%.3f"),
        ("ilna_high_ma", high_current * 1e3, "%.4f"),
        ("ilna_low_ma", low_current * 1e3, "%.4f"),
        ("mid_min_v", float(np.min(mid[after_edge])), "%.4f"),
    ]


if __name__ == "__main__":
    raise SystemExit(main("step", measure))
