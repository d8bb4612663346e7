# Standby supply current and wake-up

import os

import numpy as np

from measure import MeasureError, main, progress
from measure import settle
from measure.ngdata import read, span

VECTORS = ["v(lgdrive)", "iref_drive", "idd", "ild", "ilt", "ilbp", "ilbm"]
RUNS = [("", "standby.dat", "high gain"), ("lowgain_", "standby_lowgain.dat", "low gain")]
CURRENTS = [("ild", "Ld"), ("ilt", "Lt"), ("ilbp", "Lbp"), ("ilbm", "Lbm")]
STOP = 1e-6
WAKE = 51e-6
END = 56e-6
EDGE = 10e-9
IREF = 50e-6
IREF_TOLERANCE = 0.01
HIGHGAIN_MAX_V = 0.05
LOWGAIN_MIN_V = 1.0
STANDBY_TIME = 50e-6
TAIL_TIMES = [1e-6, 5e-6, 20e-6]
RUNNING_WINDOW = 0.5e-6
FINAL_WINDOW = 1e-6
BAND = 0.01
MIN_WINDOW_POINTS = 10
MAX_LOWGAIN_RATIO = 0.5


def check_record(time, drive, iref, lowgain, path):
    """Check the span, the iref edges and the lowgain level against the bench."""
    if time[0] > 1e-6 * END or time[-1] < END * (1 - 1e-6):
        raise MeasureError("%s: record runs from %.4g to %.4g us, expected 0 to %.4g us"
                           % (path, time[0] * 1e6, time[-1] * 1e6, END * 1e6))

    # Check iref on, off and on again away from its edges
    limit = IREF_TOLERANCE * IREF
    for low, high, level, name in ((0.0, STOP, IREF, "on"), (STOP + EDGE, WAKE, 0.0, "off"),
                                   (WAKE + EDGE, END, IREF, "on")):
        points = span(time, low, high)
        if points.size < MIN_WINDOW_POINTS:
            raise MeasureError("%s: %d points from %.4g to %.4g us, need at least %d"
                               % (path, points.size, low * 1e6, high * 1e6, MIN_WINDOW_POINTS))
        bad = points[np.abs(iref[points] - level) > limit]
        if bad.size:
            raise MeasureError("%s: iref drive is %.4g uA at %.4g us, where the bench holds it %s at %.4g uA "
                               "(stop at %.4g us, wake at %.4g us)"
                               % (path, iref[bad[0]] * 1e6, time[bad[0]] * 1e6, name, level * 1e6,
                                  STOP * 1e6, WAKE * 1e6))

    # Check the gain mode of the run
    if lowgain:
        bad = np.nonzero(drive < LOWGAIN_MIN_V)[0]
        if bad.size:
            raise MeasureError("%s: v(lgdrive) is %.4g V at %.4g us, the low-gain run needs at least %.4g V"
                               % (path, drive[bad[0]], time[bad[0]] * 1e6, LOWGAIN_MIN_V))
    else:
        bad = np.nonzero(np.abs(drive) > HIGHGAIN_MAX_V)[0]
        if bad.size:
            raise MeasureError("%s: v(lgdrive) is %.4g V at %.4g us, the high-gain run needs it within %.4g V of 0"
                               % (path, drive[bad[0]], time[bad[0]] * 1e6, HIGHGAIN_MAX_V))


def average(time, values, low, high, path):
    return settle.average(time, values, low, high, path, 1e6, "us")


def supply_after_stop(time, idd, delay, path):
    value = float(np.interp(STOP + delay, time, idd))
    if value <= 0:
        raise MeasureError("%s: supply current %.4g us after iref stops is %.4g uA, not a current from the supply"
                           % (path, delay * 1e6, value * 1e6))
    return value


def wake_time(time, current, path, name):
    """Settled current after the wake edge and the time from the edge to the last exit from the band."""
    return settle.settling(time, current, WAKE, END, FINAL_WINDOW, BAND, path,
                           "current in %s after waking" % name, 1e6, "us")


def measure_run(directory, name, lowgain, mode):
    path = os.path.join(directory, name)
    progress("standby: reading %s" % path)
    time, (drive, iref, idd, *currents) = read(path, VECTORS)
    check_record(time, drive, iref, lowgain, path)
    progress("standby: %s, %d points, iref stops at %.4g us and wakes at %.4g us"
             % (mode, time.size, STOP * 1e6, WAKE * 1e6))

    # Read the tail of the supply current
    tail = [supply_after_stop(time, idd, delay, path) for delay in TAIL_TIMES]
    standby = supply_after_stop(time, idd, STANDBY_TIME, path)
    progress("standby: %s, supply current %s, %.4g uA at %.4g us"
             % (mode, ", ".join("%.4g uA at %.4g us" % (value * 1e6, delay * 1e6)
                                for value, delay in zip(tail, TAIL_TIMES)),
                standby * 1e6, STANDBY_TIME * 1e6))

    # Time the wake-up of each branch current
    finals, times = [], []
    for current, (vector, label) in zip(currents, CURRENTS):
        final, settle = wake_time(time, current, path, label)

        # Check that the circuit ran before iref stopped, at the point that it wakes to
        running = average(time, current, STOP - RUNNING_WINDOW, STOP, path)
        if abs(running - final) > BAND * final:
            raise MeasureError("%s: current in %s is %.4g mA before iref stops and %.4g mA after waking, "
                               "so the run did not start from the running state"
                               % (path, label, running * 1e3, final * 1e3))
        progress("standby: %s, %s settles to %.4g mA in %.4g us" % (mode, label, final * 1e3, settle * 1e6))
        finals.append(final)
        times.append(settle)
    slowest = int(np.argmax(times))
    progress("standby: %s, wake-up %.4g us, set by %s" % (mode, times[slowest] * 1e6, CURRENTS[slowest][1]))
    return standby, tail, times[slowest], finals


def measure(directory):
    results = {}
    for prefix, name, mode in RUNS:
        results[prefix] = measure_run(directory, name, prefix == "lowgain_", mode)

    # Check that the second run is in low gain, with a quarter of the LNA current in Ld
    high_lna = results[""][3][0]
    low_lna = results["lowgain_"][3][0]
    if low_lna > MAX_LOWGAIN_RATIO * high_lna:
        raise MeasureError("%s: LNA current is %.4g mA in high gain and %.4g mA in low gain, no gain step"
                           % (directory, high_lna * 1e3, low_lna * 1e3))

    figures = []
    for prefix, name, mode in RUNS:
        standby, tail, wake, finals = results[prefix]
        figures.append((prefix + "standby_ua", standby * 1e6, "%.4f"))
        for value, delay in zip(tail, TAIL_TIMES):
            figures.append((prefix + "idd_%dus_ua" % round(delay * 1e6), value * 1e6, "%.4f"))
        figures.append((prefix + "wake_us", wake * 1e6, "%.4f"))
        for final, (vector, label) in zip(finals, CURRENTS):
            figures.append((prefix + vector + "_ma", final * 1e3, "%.4f"))
    figures.append(("standby_worst_ua", max(result[0] for result in results.values()) * 1e6, "%.4f"))
    figures.append(("wake_worst_us", max(result[2] for result in results.values()) * 1e6, "%.4f"))
    return figures


if __name__ == "__main__":
    raise SystemExit(main("standby", measure))
