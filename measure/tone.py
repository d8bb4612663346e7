# Differential gain of a 5.2 GHz tone

import os

import numpy as np

from measure import MeasureError, decibels, main, progress
from measure.ngdata import read

VECTORS = ["v(emf)", "v(outp)", "v(outm)"]
FUNDAMENTAL = 5.2e9
MIN_PERIODS = 10
MIN_SAMPLES_PER_PERIOD = 20


def uniform_step(time, path):
    """The time step of a linearized window."""
    if time.size < 3:
        raise MeasureError("%s: %d time points, too few for a window" % (path, time.size))
    step = (time[-1] - time[0]) / (time.size - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise MeasureError("%s: time steps are not uniform (was the data linearized?)" % path)
    return step


def check_window(time, path):
    uniform_step(time, path)

    # Check that the window holds whole periods, with the closing point included
    periods = (time[-1] - time[0]) * FUNDAMENTAL
    whole = round(periods)
    if abs(periods - whole) > 1e-3:
        raise MeasureError("%s: window of %.4g ns holds %.4f periods of 5.2 GHz, not a whole number"
                           % (path, (time[-1] - time[0]) * 1e9, periods))
    if whole < MIN_PERIODS:
        raise MeasureError("%s: window holds %d periods of 5.2 GHz, need at least %d"
                           % (path, whole, MIN_PERIODS))
    if (time.size - 1) / whole < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError("%s: %d samples per period, need at least %d"
                           % (path, (time.size - 1) // whole, MIN_SAMPLES_PER_PERIOD))


def phasor(time, values, frequency):
    """Peak phasor of one frequency, with cos(wt + phase) read as amplitude at that phase."""
    # Drop the closing point, which repeats the first one a period later
    time = time[:-1]
    values = values[:-1]
    return 2.0 / time.size * np.sum(values * np.exp(-2j * np.pi * frequency * time))


def load(path):
    """Time, EMF and differential output of one transient window."""
    time, (emf, outp, outm) = read(path, VECTORS)
    check_window(time, path)
    return time, emf, outp - outm


def gain(time, emf, differential, path):
    """Complex gain sqrt(2) Vd/E, the ratio of output power to available power as a voltage."""
    source = phasor(time, emf, FUNDAMENTAL)
    if abs(source) < 1e-15:
        raise MeasureError("%s: no 5.2 GHz tone in v(emf)" % path)
    return np.sqrt(2.0) * phasor(time, differential, FUNDAMENTAL) / source


def measure(directory):
    path = os.path.join(directory, "tran.dat")
    progress("tone: reading %s" % path)
    time, emf, differential = load(path)
    progress("tone: %d points over %.4g ns" % (time.size, (time[-1] - time[0]) * 1e9))

    return [
        ("gain_db", float(decibels(gain(time, emf, differential, path))), "%.4f"),
        ("vd_peak_v", float(abs(phasor(time, differential, FUNDAMENTAL))), "%.6g"),
        ("emf_peak_v", float(abs(phasor(time, emf, FUNDAMENTAL))), "%.6g"),
    ]


if __name__ == "__main__":
    raise SystemExit(main("tone", measure))
