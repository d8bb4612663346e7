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
MIN_GAIN_STEP_DB = 6.0


def noise_figure(inoise):
    """Noise figure in dB from the circuit's own noise referred to the source EMF."""
    source = 4.0 * BOLTZMANN * T0 * SOURCE_OHMS
    return 10.0 * np.log10(1.0 + inoise ** 2 / source)


def measure(directory):
    """Noise figure of the high-gain run, and of the low-gain run with a prefix."""
    high, high_gain = mode_figure(directory, "noise.dat")
    low, low_gain = mode_figure(directory, "noise_lowgain.dat")

    # Check that the low-gain run switched, from the gain that the two densities imply
    step = high_gain - low_gain
    if step < MIN_GAIN_STEP_DB:
        raise MeasureError("%s: the gain from vin to the output falls by %.3f dB from the high-gain run to the "
                           "low-gain run, under %.0f dB, so the low-gain run did not switch"
                           % (directory, step, MIN_GAIN_STEP_DB))
    return [("nf_db", high, "%.4f"), ("lowgain_nf_db", low, "%.4f"), ("gain_db", high_gain, "%.4f"),
            ("lowgain_gain_db", low_gain, "%.4f"), ("gain_step_db", step, "%.4f")]


def mode_figure(directory, name):
    path = os.path.join(directory, name)
    progress("noise: reading %s" % path)
    frequency, (inoise, onoise) = read(path, VECTORS)
    centre = point(frequency, CENTRE, path, "5.2 GHz")

    # Reject a negative density, which no noise spectrum can hold, and a zero one, which gives no gain
    if inoise[centre] < 0 or onoise[centre] < 0:
        raise MeasureError("%s: negative noise density at 5.2 GHz" % path)
    if inoise[centre] == 0 or onoise[centre] == 0:
        raise MeasureError("%s: zero noise density at 5.2 GHz, so no gain from vin to the output" % path)

    # Take the voltage gain from vin to the output as the ratio of the densities
    gain = 20.0 * np.log10(onoise[centre] / inoise[centre])
    progress("noise: input noise %.4g nV per root Hz, gain %.3f dB at 5.2 GHz" % (inoise[centre] * 1e9, gain))
    return float(noise_figure(inoise[centre])), float(gain)


if __name__ == "__main__":
    raise SystemExit(main("noise", measure))
