# Compression and cubic term from five tone levels

import itertools
import os

import numpy as np

from measure import MeasureError, decibels, main, progress
from measure.tone import FUNDAMENTAL, gain, load, phasor

LEVELS = 5
SOURCE_OHMS = 50.0


def fit(amplitudes, gains, where):
    """Complex G0 and c of G(A) = G0 (1 + c A^2), by least squares."""
    # Scale A^2 to 1 at the top level to keep the matrix well conditioned
    squares = np.asarray(amplitudes) ** 2
    top = np.max(squares)
    design = np.column_stack([np.ones(squares.size), squares / top]).astype(complex)
    solution, _, rank, singular = np.linalg.lstsq(design, np.asarray(gains, dtype=complex),
                                                  rcond=None)
    if rank < 2 or singular[-1] < 1e-9 * singular[0]:
        raise MeasureError("%s: singular fit, the EMF amplitudes do not differ" % where)

    gain0, slope = solution
    if abs(gain0) == 0:
        raise MeasureError("%s: fitted small-signal gain is zero" % where)
    cubic = slope / top / gain0
    if not np.isfinite(cubic):
        raise MeasureError("%s: fitted cubic term %r is not usable" % (where, cubic))
    return gain0, cubic


def intercept_dbm(cubic_magnitude):
    """Available input power in dBm at which |c| A^2 reaches 1."""
    if cubic_magnitude == 0:
        return np.inf
    amplitude_squared = 1.0 / cubic_magnitude
    return 10.0 * np.log10(amplitude_squared / (8.0 * SOURCE_OHMS) / 1e-3)


def measure(directory):
    # Read every level
    amplitudes = []
    gains = []
    for level in range(1, LEVELS + 1):
        path = os.path.join(directory, "harmonic_%d.dat" % level)
        progress("harmonic: reading %s" % path)
        time, emf, differential = load(path)
        amplitudes.append(abs(phasor(time, emf, FUNDAMENTAL)))
        gains.append(gain(time, emf, differential, path))
        if abs(gains[-1]) < 1e-15:
            raise MeasureError("%s: no 5.2 GHz tone in the differential output" % path)
        progress("harmonic: level %d, EMF amplitude %.4g mV" % (level, amplitudes[-1] * 1e3))

    # Check that the levels rise from file 1 to file 5
    for level in range(1, LEVELS):
        if amplitudes[level] <= amplitudes[level - 1]:
            raise MeasureError(
                "%s: EMF amplitude of harmonic_%d.dat (%.4g V) is not above that of harmonic_%d.dat (%.4g V)"
                % (directory, level + 1, amplitudes[level], level, amplitudes[level - 1]))

    # Take the harmonics of the top level, which was read last
    fundamental = phasor(time, differential, FUNDAMENTAL)
    second = phasor(time, differential, 2 * FUNDAMENTAL) / fundamental
    third = phasor(time, differential, 3 * FUNDAMENTAL) / fundamental

    # Fit all five levels, then every three of them
    gain0, cubic = fit(amplitudes, gains, directory)
    spread = []
    for subset in itertools.combinations(range(LEVELS), 3):
        where = "%s levels %s" % (directory, " ".join(str(index + 1) for index in subset))
        _, part = fit([amplitudes[index] for index in subset], [gains[index] for index in subset], where)
        spread.append(intercept_dbm(abs(part)))

    figures = [
        ("gain0_db", float(decibels(gain0)), "%.4f"),
        ("cubic_mag_per_v2", float(abs(cubic)), "%.6g"),
        ("cubic_angle_deg", float(np.degrees(np.angle(cubic))), "%.4f"),
        ("iip3_dbm", float(intercept_dbm(abs(cubic))), "%.4f"),
        ("iip3_compression_dbm", float(intercept_dbm(abs(cubic.real))), "%.4f"),
        ("compression_db", float(decibels(gains[-1] / gains[0])), "%.4f"),
        ("hd2_dbc", float(decibels(second)), "%.4f"),
        ("hd3_dbc", float(decibels(third)), "%.4f"),
    ]
    for level in range(LEVELS):
        figures.append(("gain_db_%d" % (level + 1), float(decibels(gains[level])), "%.4f"))
    for level in range(LEVELS):
        figures.append(("phase_deg_%d" % (level + 1), float(np.degrees(np.angle(gains[level]))), "%.4f"))
    figures.append(("cubic_spread_db", float(max(spread) - min(spread)), "%.4f"))
    return figures


if __name__ == "__main__":
    raise SystemExit(main("harmonic", measure))
