# Compression and cubic term from single-tone levels

import itertools
import os

import numpy as np

from measure import MeasureError, decibels, main, power_dbm, progress
from measure.ngdata import read
from measure.tone import FUNDAMENTAL, check_window, gain, load, phasor

FIT_LEVELS = 5
HIGH_LEVELS = 11
LOWGAIN_LEVELS = 9
LIMIT_DROP_DB = 1.0
VBIN_VECTORS = ["v(emf)", "v(xdut.vbin)"]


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
    return power_dbm(np.sqrt(1.0 / cubic_magnitude))


def check_rising(amplitudes, directory, name):
    for level in range(1, len(amplitudes)):
        if amplitudes[level] <= amplitudes[level - 1]:
            raise MeasureError(
                "%s: EMF amplitude of %s_%d.dat (%.4g V) is not above that of %s_%d.dat (%.4g V)"
                % (directory, name, level + 1, amplitudes[level], name, level, amplitudes[level - 1]))


def check_count(directory, name, count):
    """A file beyond the expected levels means the deck and this script disagree."""
    extra = os.path.join(directory, "%s_%d.dat" % (name, count + 1))
    if os.path.exists(extra):
        raise MeasureError("%s: %s is present, but %d levels are expected" % (directory, extra, count))


def read_levels(directory, count):
    """EMF amplitude, complex gain and relative second and third harmonics of each level."""
    check_count(directory, "harmonic", count)
    amplitudes, gains, seconds, thirds = [], [], [], []
    for level in range(1, count + 1):
        path = os.path.join(directory, "harmonic_%d.dat" % level)
        progress("harmonic: reading %s" % path)
        time, emf, differential = load(path)
        amplitudes.append(abs(phasor(time, emf, FUNDAMENTAL)))
        gains.append(gain(time, emf, differential, path))
        if abs(gains[-1]) < 1e-15:
            raise MeasureError("%s: no 5.2 GHz tone in the differential output" % path)
        fundamental = phasor(time, differential, FUNDAMENTAL)
        seconds.append(phasor(time, differential, 2 * FUNDAMENTAL) / fundamental)
        thirds.append(phasor(time, differential, 3 * FUNDAMENTAL) / fundamental)
        progress("harmonic: level %d, EMF amplitude %.4g mV" % (level, amplitudes[-1] * 1e3))
    check_rising(amplitudes, directory, "harmonic")
    return np.array(amplitudes), np.array(gains), np.array(seconds), np.array(thirds)


def fit_figures(directory, amplitudes, gains, seconds, thirds):
    """The figures of the fit over the first FIT_LEVELS levels, harmonics from the top one."""
    amplitudes, gains = amplitudes[:FIT_LEVELS], gains[:FIT_LEVELS]

    # Fit all five levels, then every three of them
    gain0, cubic = fit(amplitudes, gains, directory)
    spread = []
    for subset in itertools.combinations(range(FIT_LEVELS), 3):
        where = "%s levels %s" % (directory, " ".join(str(index + 1) for index in subset))
        _, part = fit(amplitudes[list(subset)], gains[list(subset)], where)
        spread.append(intercept_dbm(abs(part)))

    figures = [
        ("gain0_db", float(decibels(gain0)), "%.4f"),
        ("cubic_mag_per_v2", float(abs(cubic)), "%.6g"),
        ("cubic_angle_deg", float(np.degrees(np.angle(cubic))), "%.4f"),
        ("iip3_dbm", float(intercept_dbm(abs(cubic))), "%.4f"),
        ("iip3_compression_dbm", float(intercept_dbm(abs(cubic.real))), "%.4f"),
        ("compression_db", float(decibels(gains[-1] / gains[0])), "%.4f"),
        ("hd2_dbc", float(decibels(seconds[FIT_LEVELS - 1])), "%.4f"),
        ("hd3_dbc", float(decibels(thirds[FIT_LEVELS - 1])), "%.4f"),
    ]
    for level in range(FIT_LEVELS):
        figures.append(("gain_db_%d" % (level + 1), float(decibels(gains[level])), "%.4f"))
    for level in range(FIT_LEVELS):
        figures.append(("phase_deg_%d" % (level + 1), float(np.degrees(np.angle(gains[level]))), "%.4f"))
    figures.append(("cubic_spread_db", float(max(spread) - min(spread)), "%.4f"))
    return figures


def limit_dbm(levels_dbm, gains_db, where, drop_db=LIMIT_DROP_DB):
    """Input power at which the gain first falls drop_db below that of the lowest level, interpolated."""
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if levels_dbm.size < 2 or levels_dbm.size != gains_db.size:
        raise MeasureError("%s: %d levels and %d gains, need two or more of each"
                           % (where, levels_dbm.size, gains_db.size))
    if not np.all(np.isfinite(levels_dbm)) or not np.all(np.isfinite(gains_db)):
        raise MeasureError("%s: a level or a gain is not a number" % where)
    change = gains_db - gains_db[0]
    if np.any(np.diff(levels_dbm) <= 0):
        raise MeasureError("%s: the input levels do not rise" % where)
    fallen = np.nonzero(change <= -drop_db)[0]
    if fallen.size == 0:
        raise MeasureError("%s: the gain at the highest level, %.2f dBm, is only %.3f dB below that at %.2f dBm, "
                           "not %.1f dB; add a higher level" % (where, levels_dbm[-1], -change[-1],
                                                                  levels_dbm[0], drop_db))
    upper = fallen[0]
    lower = upper - 1
    share = (-drop_db - change[lower]) / (change[upper] - change[lower])
    return float(levels_dbm[lower] + share * (levels_dbm[upper] - levels_dbm[lower]))


def vbin_iip3_dbm(directory, count):
    """IIP3 of v(vbin) against the EMF, fitted over the first FIT_LEVELS levels.

    vbin is the source of the common-gate device MB2, so the figure carries that device's own
    input nonlinearity beside the LNA's, and it is not the LNA alone.
    """
    check_count(directory, "vbin", count)
    amplitudes, gains = [], []
    for level in range(1, FIT_LEVELS + 1):
        path = os.path.join(directory, "vbin_%d.dat" % level)
        progress("harmonic: reading %s" % path)
        time, (emf, vbin) = read(path, VBIN_VECTORS)
        check_window(time, path)
        source = phasor(time, emf, FUNDAMENTAL)
        if abs(source) < 1e-15:
            raise MeasureError("%s: no 5.2 GHz tone in v(emf)" % path)
        amplitudes.append(abs(source))
        gains.append(phasor(time, vbin, FUNDAMENTAL) / (source / 2.0))
        if abs(gains[-1]) < 1e-15:
            raise MeasureError("%s: no 5.2 GHz tone on vbin" % path)
    check_rising(amplitudes, directory, "vbin")
    _, cubic = fit(amplitudes, gains, directory)
    return float(intercept_dbm(abs(cubic)))


def pass_figures(directory, count):
    """The fit over the first five levels, and the level at which the gain has fallen 1 dB."""
    amplitudes, gains, seconds, thirds = read_levels(directory, count)
    figures = fit_figures(directory, amplitudes, gains, seconds, thirds)
    levels_dbm = power_dbm(amplitudes)
    limit = limit_dbm(levels_dbm, decibels(gains), directory)
    progress("harmonic: gain %.3f dB at %.2f dBm, %.3f dB at %.2f dBm"
             % (decibels(gains[0]), levels_dbm[0], decibels(gains[-1]), levels_dbm[-1]))
    return figures + [("limit_dbm", limit, "%.4f")]


def measure(directory):
    return pass_figures(directory, HIGH_LEVELS)


def lowgain_measure(directory):
    return pass_figures(directory, LOWGAIN_LEVELS)


if __name__ == "__main__":
    raise SystemExit(main("harmonic", measure))
