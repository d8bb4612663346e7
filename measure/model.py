# Model parameters from the block benches, and the model's error

import os

import numpy as np

from measure import MeasureError, decibels, progress
from measure.ngdata import point, read
from measure import sparam
from measure.sparam import CENTRE, balance

MODEL = "geobal_model"
BAND_POINTS = (5.15e9, 5.25e9, 5.35e9)
BAND_MODES = (("high_", "sparam.dat"), ("lowgain_", "sparam_lowgain.dat"))


def single_point(path, vectors):
    """The complex values at 5.2 GHz of a one-point ac run."""
    frequency, values = read(path, vectors, complex_values=True)
    index = point(frequency, CENTRE, path, "5.2 GHz")
    return [vector[index] for vector in values]


def lna_gain(directory):
    """v(vbin)/(E/2), with the balun on vbin."""
    path = os.path.join(directory, "lna.dat")
    progress("model: reading %s" % path)
    emf, vbin = single_point(path, ["v(emf)", "v(vbin)"])
    if abs(emf) < 1e-15:
        raise MeasureError("%s: the source EMF is zero" % path)
    if abs(vbin) < 1e-15:
        raise MeasureError("%s: no signal on vbin" % path)
    return vbin / (emf / 2.0)


def norton(directory):
    """R and C of the LNA drain admittance, for the balun bench."""
    path = os.path.join(directory, "lna_output.dat")
    progress("model: reading %s" % path)
    (admittance,) = single_point(path, ["admittance"])
    if admittance.real <= 0:
        raise MeasureError("%s: the drain conductance is %.4g S, not a passive source"
                           % (path, admittance.real))
    return 1.0 / admittance.real, admittance.imag / (2.0 * np.pi * CENTRE)


def balun_gain(directory):
    """vd/(sqrt(2) v(vbin)) and the split of outp against outm."""
    path = os.path.join(directory, "balun.dat")
    progress("model: reading %s" % path)
    vbin, outp, outm = single_point(path, ["v(vbin)", "v(outp)", "v(outm)"])
    if abs(vbin) < 1e-15:
        raise MeasureError("%s: no signal on vbin" % path)
    imbalance, phase_error = balance(outp, outm, path)
    return (outp - outm) / (np.sqrt(2.0) * vbin), imbalance, phase_error


def cubic_parameter(cubic):
    """The model's real cubic term: the magnitude of c, with the sign of its real part."""
    return -abs(cubic) if cubic.real < 0 else abs(cubic)


def parameters(lna, balun, imbalance, phase_error, cubic=0.0):
    return [
        ("lna_gain_db", float(decibels(lna))),
        ("lna_phase_deg", float(np.degrees(np.angle(lna)))),
        ("balun_gain_db", float(decibels(balun))),
        ("balun_phase_deg", float(np.degrees(np.angle(balun)))),
        ("imbalance_db", float(imbalance)),
        ("phase_error_deg", float(phase_error)),
        ("cubic", float(cubic)),
    ]


def model_card(values):
    return ".model %s geobal %s" % (MODEL, " ".join("%s=%.9g" % pair for pair in values))


def gain_error(model_db, transistor_db):
    """abs(model - transistors), so that a model too low fails a lone maximum as one too high."""
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not np.isfinite(value):
            raise MeasureError("the %s Sds21 is not a number (%r)" % (name, value))
    return abs(model_db - transistor_db)


def small_signal(directory, name="sparam.dat"):
    """Sds21 and the split at 5.2 GHz of a three-port run, which may be unilateral and matched."""
    path = os.path.join(directory, name)
    progress("model: reading %s" % path)
    frequency, s = sparam.load(path)
    centre = point(frequency, CENTRE, path, "5.2 GHz")
    mixed = sparam.mixed_mode(frequency, s)
    imbalance, phase_error = balance(s[centre, 1, 0], s[centre, 2, 0], path)
    return {"sds21_db": float(decibels(mixed[centre, 0, 2])), "imbalance_db": imbalance,
            "phase_error_deg": phase_error}


def band_sds21(path):
    """Sds21 in dB of a three-port run at each of the band points."""
    progress("model: reading %s" % path)
    frequency, s = sparam.load(path)
    indices = [point(frequency, target, path, "%.2f GHz" % (target / 1e9)) for target in BAND_POINTS]
    return decibels(sparam.mixed_mode(frequency, s)[indices, 0, 2])


def band_error(model_directory, circuit_directory):
    """Largest abs(model - transistors) of Sds21 at the band points, in each mode and over both."""
    figures = []
    worst_error, worst_frequency = -1.0, None
    for prefix, name in BAND_MODES:
        error = np.abs(band_sds21(os.path.join(model_directory, name))
                       - band_sds21(os.path.join(circuit_directory, name)))
        index = int(np.argmax(error))
        figures.append((prefix + "band_error_db", float(error[index])))
        if error[index] > worst_error:
            worst_error, worst_frequency = float(error[index]), BAND_POINTS[index]
    return figures + [("band_error_db", worst_error), ("band_worst_ghz", worst_frequency / 1e9)]
