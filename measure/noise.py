# Noise figure from .noise

import os

import numpy as np

from measure import MeasureError, main, progress
from measure.ngdata import point, read

VECTORS = ["inoise_spectrum", "onoise_spectrum"]
CENTRE = 5.2e9
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


def noise_figure(inoise):
    """Noise figure in dB from the circuit's own noise referred to the source EMF."""
    source = 4.0 * BOLTZMANN * T0 * SOURCE_OHMS
    return 10.0 * np.log10(1.0 + inoise ** 2 / source)


def measure(directory):
    """Noise figure of the high-gain run, and of the low-gain run with a prefix."""
    high = mode_figure(directory, "noise.dat")
    low = mode_figure(directory, "noise_lowgain.dat")
    return [("nf_db", high, "%.4f"), ("lowgain_nf_db", low, "%.4f")]


def mode_figure(directory, name):
    path = os.path.join(directory, name)
    progress("noise: reading %s" % path)
    frequency, (inoise, onoise) = read(path, VECTORS)
    centre = point(frequency, CENTRE, path, "5.2 GHz")

    # Reject a negative density, which no noise spectrum can hold
    if inoise[centre] < 0 or onoise[centre] < 0:
        raise MeasureError("%s: negative noise density at 5.2 GHz" % path)

    progress("noise: input noise %.4g nV per root Hz at 5.2 GHz" % (inoise[centre] * 1e9))
    return float(noise_figure(inoise[centre]))


if __name__ == "__main__":
    raise SystemExit(main("noise", measure))
