# Third-order intercept from a two-tone transient

import os

import numpy as np

from measure import MeasureError, decibels, main, power_dbm, progress
from measure.ngdata import read
from measure.tone import phasor, uniform_step

VECTORS = ["v(emf)", "v(outp)", "v(outm)"]
LOWER = 5.18e9
UPPER = 5.22e9
SPACING = UPPER - LOWER
MIN_SAMPLES_PER_PERIOD = 20
TONE_MATCH_DB = 0.1
EMPTY_MARGIN_DB = 20.0


def check_window(time, path):
    step = uniform_step(time, path)

    # Check that the window holds whole periods of half the spacing, so every product and every
    # empty bin between them falls on its own bin
    beats = (time[-1] - time[0]) * SPACING / 2
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-3:
        raise MeasureError("%s: window of %.4g ns holds %.4f periods of %.0f MHz, not a whole number"
                           % (path, (time[-1] - time[0]) * 1e9, beats, SPACING / 2e6))
    highest = 2 * UPPER - LOWER
    if 1.0 / (step * highest) < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError("%s: %.1f samples per period of %.4g GHz, need at least %d"
                           % (path, 1.0 / (step * highest), highest / 1e9, MIN_SAMPLES_PER_PERIOD))


def intercept(time, emf, differential, path):
    """Figures of one two-tone window: input level, gain, IM3 and IIP3 of each side."""
    check_window(time, path)

    # Read both tones of the source
    lower_emf = abs(phasor(time, emf, LOWER))
    upper_emf = abs(phasor(time, emf, UPPER))
    if min(lower_emf, upper_emf) < 1e-12:
        raise MeasureError("%s: v(emf) lacks one of the tones at 5.18 and 5.22 GHz" % path)
    if abs(decibels(lower_emf / upper_emf)) > TONE_MATCH_DB:
        raise MeasureError("%s: the source tones differ by %.3f dB" % (path, decibels(lower_emf / upper_emf)))

    # Take the output tones and the products beside them
    lower = abs(phasor(time, differential, LOWER))
    upper = abs(phasor(time, differential, UPPER))
    below = abs(phasor(time, differential, 2 * LOWER - UPPER))
    above = abs(phasor(time, differential, 2 * UPPER - LOWER))
    if min(lower, upper) < 1e-12:
        raise MeasureError("%s: no tone in the differential output" % path)
    if min(below, above) < 1e-6 * max(lower, upper):
        raise MeasureError("%s: no third-order product above -120 dBc, the numerical floor" % path)

    # Check bins halfway between products, which no product near the band can reach
    empty = max(abs(phasor(time, differential, LOWER + offset * SPACING / 2)) for offset in (-3, -1, 1, 3, 5))
    if decibels(empty / min(below, above)) > -EMPTY_MARGIN_DB:
        raise MeasureError("%s: a bin that no product can reach is %.1f dB below IM3; the run is not settled"
                           % (path, -float(decibels(empty / min(below, above)))))

    # Refer each side's IM3 to the tone beside it
    level = power_dbm(np.sqrt(lower_emf * upper_emf))
    low_side = level + float(decibels(lower / below)) / 2.0
    high_side = level + float(decibels(upper / above)) / 2.0
    return [
        ("pin_dbm", float(level), "%.4f"),
        ("tone_gain_db", float(decibels(np.sqrt(2.0) * lower / lower_emf)), "%.4f"),
        ("im3_low_dbc", float(decibels(below / lower)), "%.4f"),
        ("im3_high_dbc", float(decibels(above / upper)), "%.4f"),
        ("iip3_low_dbm", low_side, "%.4f"),
        ("iip3_high_dbm", high_side, "%.4f"),
        ("iip3_dbm", min(low_side, high_side), "%.4f"),
    ]


def load(path):
    time, (emf, outp, outm) = read(path, VECTORS)
    return time, emf, outp - outm


def measure(directory):
    path = os.path.join(directory, "twotone.dat")
    progress("twotone: reading %s" % path)
    time, emf, differential = load(path)
    progress("twotone: %d points over %.4g ns" % (time.size, (time[-1] - time[0]) * 1e9))
    return intercept(time, emf, differential, path)


if __name__ == "__main__":
    raise SystemExit(main("twotone", measure))
