# S-parameter figures

import os

import numpy as np
import skrf

from measure import MeasureError, decibels, main, progress
from measure.ngdata import point, read, span

VECTORS = ["s_1_1", "s_1_2", "s_1_3", "s_2_1", "s_2_2", "s_2_3", "s_3_1", "s_3_2", "s_3_3"]
CENTRE = 5.2e9
BAND = (5.15e9, 5.35e9)
SWEEP = (0.1e9, 20e9)
MATCH = (4e9, 7e9)
MIXED_Z0 = (100.0, 25.0, 50.0)


def load(path):
    frequency, values = read(path, VECTORS, complex_values=True)
    s = np.empty((frequency.size, 3, 3), dtype=complex)
    for index, vector in enumerate(values):
        s[:, index // 3, index % 3] = vector
    return frequency, s


def mixed_mode(frequency, s):
    """Mixed-mode matrix with ports 0 = differential, 1 = common mode, 2 = rfin."""
    # Put outp and outm first, because se2gmm pairs the first two ports
    order = [1, 2, 0]
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=s[:, order][:, :, order], z0=50.0)
    network.se2gmm(p=1)

    # Keep 100 ohm differential and 25 ohm common mode, which make Sds21 equal (S21 - S31)/sqrt(2)
    if not np.allclose(network.z0, MIXED_Z0):
        raise MeasureError("mixed-mode reference impedances are %s, expected %s"
                           % (network.z0[0], MIXED_Z0))
    return network.s


def input_to_differential(mixed):
    """The (n, 2, 2) two-port of rfin and the differential output, the common mode terminated."""
    return mixed[:, [2, 0]][:, :, [2, 0]]


def mu(two_port):
    """Edwards-Sinsky mu of an (n, 2, 2) array, infinite where the denominator vanishes."""
    s11 = two_port[:, 0, 0]
    s12 = two_port[:, 0, 1]
    s21 = two_port[:, 1, 0]
    s22 = two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    result = np.full(numerator.shape, np.inf)
    bounded = denominator > 0
    result[bounded] = numerator[bounded] / denominator[bounded]
    return result


def balance(s21, s31, path):
    """Imbalance in dB and phase error in degrees of outp against outm."""
    for name, value in (("S21 (outp)", s21), ("S31 (outm)", s31)):
        if abs(value) < 1e-12:
            raise MeasureError("%s: %s is zero at 5.2 GHz, imbalance undefined" % (path, name))
    ratio = s21 / s31
    imbalance = 20.0 * np.log10(abs(ratio))

    # Take the angle of -S21/S31 in one step, so no phase wrap can add 360 degrees
    error = float(np.degrees(np.angle(-ratio)))
    if error <= -180.0:
        error += 360.0
    return imbalance, error


def minimum_frequency(frequency, values):
    """Frequency of the least value, refined by a parabola through its neighbours inside the span."""
    index = int(np.argmin(values))
    if index == 0 or index == values.size - 1:
        return frequency[index]
    left, middle, right = values[index - 1:index + 2]
    curvature = left - 2.0 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature > 0 else 0.0
    step = frequency[index + 1] - frequency[index]
    return frequency[index] + offset * step


def figures(frequency, s, path):
    # Check the sweep
    centre = point(frequency, CENTRE, path, "5.2 GHz")
    band = span(frequency, *BAND)
    if band.size < 3:
        raise MeasureError("%s: %d points from 5.15 to 5.35 GHz, need at least 3" % (path, band.size))
    point(frequency, SWEEP[0], path, "0.1 GHz")
    point(frequency, SWEEP[1], path, "20 GHz")
    sweep = span(frequency, *SWEEP)
    match = span(frequency, *MATCH)

    # Convert to mixed mode
    mixed = mixed_mode(frequency, s)
    sds21 = mixed[:, 0, 2]
    scs21 = mixed[:, 1, 2]
    two_port = input_to_differential(mixed)

    # Take the figures
    imbalance, phase_error = balance(s[centre, 1, 0], s[centre, 2, 0], path)
    stability = mu(two_port[sweep])
    if not np.isfinite(np.min(stability)):
        raise MeasureError("%s: mu is unbounded at every point (unilateral and matched)" % path)
    return [
        ("sds21_db", float(decibels(sds21[centre])), "%.4f"),
        ("s11_max_db", float(np.max(decibels(s[band, 0, 0]))), "%.4f"),
        ("imbalance_db", imbalance, "%.4f"),
        ("phase_error_deg", phase_error, "%.4f"),
        ("mu_min", float(np.min(stability)), "%.6g"),
        ("mu_low", float(stability[0]), "%.6g"),
        ("s11_min_ghz", float(minimum_frequency(frequency[match],
                                                 decibels(s[match, 0, 0]))) / 1e9, "%.4f"),
        ("scs21_max_db", float(np.max(decibels(scs21[sweep]))), "%.4f"),
    ]


def value_of(figures, name):
    return next(value for figure, value, _ in figures if figure == name)


def mode_figures(directory, name):
    path = os.path.join(directory, name)
    progress("sparam: reading %s" % path)
    frequency, s = load(path)
    progress("sparam: %d points from %.4g to %.4g GHz" % (frequency.size, frequency[0] / 1e9,
                                                         frequency[-1] / 1e9))
    return figures(frequency, s, path)


def measure(directory):
    """Figures of the high-gain run, the same of the low-gain run with a prefix, and the gain step."""
    high = mode_figures(directory, "sparam.dat")
    low = mode_figures(directory, "sparam_lowgain.dat")
    step = value_of(high, "sds21_db") - value_of(low, "sds21_db")
    shift = value_of(low, "s11_min_ghz") - value_of(high, "s11_min_ghz")
    return high + [("lowgain_" + name, value, style) for name, value, style in low] + [
        ("gain_step_db", step, "%.4f"), ("s11_min_shift_ghz", shift, "%.4f")]


if __name__ == "__main__":
    raise SystemExit(main("sparam", measure))
