# Synthetic ngspice wrdata files

import os

import numpy as np

FREQUENCY = 0.1e9 + 0.05e9 * np.arange(399)
FUNDAMENTAL = 5.2e9
OMEGA = 2 * np.pi * FUNDAMENTAL
WINDOW = 2.0e-9 + 1e-12 * np.arange(2501)
SPARAM_ORDER = [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (2, 2)]


def write(path, scale, vectors):
    """Write each vector behind its own copy of the scale, complex as real and imaginary."""
    columns = []
    for vector in vectors:
        vector = np.broadcast_to(vector, scale.shape)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")
    return path


def three_port(s21, s31, s11=0.0, frequency=FREQUENCY, **others):
    """Single-ended S matrix with ports 1 rfin, 2 outp, 3 outm, others given as s12=... etc."""
    s = np.zeros((frequency.size, 3, 3), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 2, 0] = s31
    s[:, 0, 0] = s11
    for name, value in others.items():
        s[:, int(name[1]) - 1, int(name[2]) - 1] = value
    return s


def from_mixed(s11, sds21, ssd12, sdd22, scs21=0.0, ssc12=0.0, scc22=0.0, frequency=FREQUENCY):
    """Single-ended S matrix of a mixed-mode description, by hand rather than through scikit-rf."""
    root = np.sqrt(2.0)
    return three_port(
        s11=s11, frequency=frequency,
        s21=(sds21 + scs21) / root, s31=(scs21 - sds21) / root,
        s12=(ssd12 + ssc12) / root, s13=(ssc12 - ssd12) / root,
        s22=(sdd22 + scc22) / 2, s33=(sdd22 + scc22) / 2,
        s23=(scc22 - sdd22) / 2, s32=(scc22 - sdd22) / 2)


def write_sparam(directory, s, frequency=FREQUENCY, lowgain=None):
    """Write the high-gain run, and the low-gain run (a copy of it unless given)."""
    for name, matrix in (("sparam.dat", s), ("sparam_lowgain.dat", s if lowgain is None else lowgain)):
        vectors = [matrix[:, row, column] + 0j for row, column in SPARAM_ORDER]
        write(os.path.join(directory, name), frequency, vectors)
    return os.path.join(directory, "sparam.dat")


def write_noise(directory, inoise, frequency=np.array([5.2e9]), lowgain=None, gain=10.0, lowgain_gain=2.5):
    """Write the high-gain run, and the low-gain run (the same input density unless given).

    The output density is the input density times the voltage gain of each mode, 12 dB apart by default.
    """
    for name, density, mode_gain in (("noise.dat", inoise, gain),
                                     ("noise_lowgain.dat", inoise if lowgain is None else lowgain, lowgain_gain)):
        density = np.broadcast_to(np.asarray(density, float), frequency.shape)
        write(os.path.join(directory, name), frequency, [density, mode_gain * density])
    return os.path.join(directory, "noise.dat")


def tone(amplitude, phase_deg=0.0, frequency=FUNDAMENTAL, time=WINDOW):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def write_tran(path, emf, outp, outm, time=WINDOW):
    return write(path, time, [emf, outp, outm])
