# Settling of the LNA and load currents after a gain step

import os

import numpy as np

from measure import MeasureError, main, progress
from measure import settle
from measure.ngdata import read, span

VECTORS = ["v(lgdrive)", "v(xdut.xlna.mid)", "ilna", "iload"]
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


def settling(time, current, start, stop, path, name, direction):
    return settle.settling(time, current, start, stop, FINAL_WINDOW, BAND, path, name, direction=direction)


def dip(time, current, start, stop, final):
    """Fall of a current below its final value between start and stop, in percent of the final value."""
    return 100.0 * (final - float(np.min(current[span(time, start, stop)]))) / final


def measure(directory):
    path = os.path.join(directory, "step.dat")
    progress("step: reading %s" % path)
    time, (drive, mid, lna, load) = read(path, VECTORS)
    high = check_drive(time, drive, path)
    progress("step: %d points, lowgain drive at %.4g V from %.4g to %.4g ns"
             % (time.size, high, UP * 1e9, DOWN * 1e9))

    # Time M1's current, read in Ls, after each edge
    lna_low, lna_up = settling(time, lna, UP, DOWN, path, "LNA current in Ls after the up edge", "into Ls")
    lna_high, lna_down = settling(time, lna, DOWN, END, path, "LNA current in Ls after the down edge", "into Ls")
    lna_dip = max(dip(time, lna, UP, DOWN, lna_low), dip(time, lna, DOWN, END, lna_high))
    progress("step: LNA current up %.4g ns to %.4g mA, down %.4g ns to %.4g mA, dip %.3g %%"
             % (lna_up * 1e9, lna_low * 1e3, lna_down * 1e9, lna_high * 1e3, lna_dip))

    # Time the share that reaches Ld after each edge
    load_low, load_up = settling(time, load, UP, DOWN, path, "load current in Ld after the up edge",
                                 "into the drain")
    load_high, load_down = settling(time, load, DOWN, END, path, "load current in Ld after the down edge",
                                    "into the drain")
    progress("step: load current up %.4g ns to %.4g mA, down %.4g ns to %.4g mA"
             % (load_up * 1e9, load_low * 1e3, load_down * 1e9, load_high * 1e3))
    if load_high - load_low < MIN_STEP * load_high:
        raise MeasureError("%s: load current is %.4g mA in high gain and %.4g mA in low gain, no gain step"
                           % (path, load_high * 1e3, load_low * 1e3))

    # Find the lowest point of mid during either edge
    after_edge = span(time, UP, END)

    settle_up = max(lna_up, load_up)
    settle_down = max(lna_down, load_down)
    return [
        ("settle_up_ns", settle_up * 1e9, "%.3f"),
        ("settle_down_ns", settle_down * 1e9, "%.3f"),
        ("settle_ns", max(settle_up, settle_down) * 1e9, "%.3f"),
        ("lna_settle_ns", max(lna_up, lna_down) * 1e9, "%.3f"),
        ("load_settle_ns", max(load_up, load_down) * 1e9, "%.3f"),
        ("ilna_high_ma", lna_high * 1e3, "%.4f"),
        ("ilna_low_ma", lna_low * 1e3, "%.4f"),
        ("ilna_dip_pct", lna_dip, "%.3f"),
        ("iload_high_ma", load_high * 1e3, "%.4f"),
        ("iload_low_ma", load_low * 1e3, "%.4f"),
        ("mid_min_v", float(np.min(mid[after_edge])), "%.4f"),
    ]


if __name__ == "__main__":
    raise SystemExit(main("step", measure))
