# Ringing of the packaged circuit after a kick at its input

import os

import numpy as np

from measure import MeasureError, decibels, main, progress
from measure.ngdata import read, span

VECTORS = ["v(emf)", "v(lgdrive)", "v(outpboard)", "v(outmboard)"]
MODES = (("", "kick.dat", False), ("lowgain_", "kick_lowgain.dat", True))
KICK_V = 1e-3
AFTER_KICK = 39e-9
EARLY = (1e-9, 5e-9)
RING = (0.5e-9, 5e-9)
LATE = 4e-9
MIN_POINTS = 100
DRIVE_LOW_V = 0.1
DRIVE_HIGH_V = 0.9


def kick_time(time, emf, path):
    """Time at which the source EMF first reaches half the kick, after checking that it was kicked."""
    peak = float(np.max(emf))
    if peak < 0.5 * KICK_V or peak > 2 * KICK_V:
        raise MeasureError("%s: the source EMF peaks at %.4g mV, expected a kick of %.4g mV"
                           % (path, peak * 1e3, KICK_V * 1e3))
    start = float(time[np.nonzero(emf >= 0.5 * peak)[0][0]])
    if start <= time[0]:
        raise MeasureError("%s: the source EMF is already kicked at the first point" % path)
    return start


def check_mode(drive, lowgain, path):
    """Check that lowgain is held at the level of the mode throughout the record."""
    if lowgain and np.min(drive) < DRIVE_HIGH_V:
        raise MeasureError("%s: v(lgdrive) falls to %.4g V in the low-gain record, expected at least %.4g V"
                           % (path, np.min(drive), DRIVE_HIGH_V))
    if not lowgain and np.max(np.abs(drive)) > DRIVE_LOW_V:
        raise MeasureError("%s: v(lgdrive) reaches %.4g V in the high-gain record, expected at most %.4g V"
                           % (path, np.max(np.abs(drive)), DRIVE_LOW_V))


def window(time, start, stop, path, what):
    points = span(time, start, stop)
    if points.size < MIN_POINTS:
        raise MeasureError("%s: %d points %s from %.4g to %.4g ns, need at least %d"
                           % (path, points.size, what, start * 1e9, stop * 1e9, MIN_POINTS))
    return points


def ring_frequency(time, signal):
    """Frequency of the largest spectral line of a uniformly sampled record, zero padded eightfold.

    The record is not windowed, because a decaying ringing is largest at its start, where a window
    would weigh it least.
    """
    step = float(np.median(np.diff(time)))
    spectrum = np.abs(np.fft.rfft(signal - np.mean(signal), 8 * signal.size))
    return float(np.fft.rfftfreq(8 * signal.size, step)[int(np.argmax(spectrum[1:])) + 1])


def figures(time, emf, outp, outm, path):
    # Check the kick and the span after it
    start = kick_time(time, emf, path)
    if time[-1] - start < AFTER_KICK:
        raise MeasureError("%s: record ends %.4g ns after the kick, expected at least %.4g ns"
                           % (path, (time[-1] - start) * 1e9, AFTER_KICK * 1e9))
    before = window(time, time[0], start - 0.1e-9, path, "before the kick")

    # Take the differential output against its level before the kick
    output = outp - outm
    output = output - float(np.mean(output[before]))
    early = window(time, start + EARLY[0], start + EARLY[1], path, "after the kick")
    late = window(time, time[-1] - LATE, time[-1], path, "at the end")

    # Take the frequency from 0.5 ns on, where the ringing is largest, since a decayed record holds only drift
    ringing = window(time, start + RING[0], start + RING[1], path, "of ringing")
    early_pp = float(np.ptp(output[early]))
    late_pp = float(np.ptp(output[late]))
    if early_pp <= 0:
        raise MeasureError("%s: the differential output does not move after the kick" % path)

    return [
        ("early_pp_mv", early_pp * 1e3, "%.5g"),
        ("late_pp_mv", late_pp * 1e3, "%.5g"),
        ("decay_db", float(decibels(early_pp) - decibels(late_pp)), "%.2f"),
        ("ring_ghz", ring_frequency(time[ringing], output[ringing]) / 1e9, "%.3f"),
    ]


def measure(directory):
    """Figures of each gain mode, then the lesser decay of both modes."""
    result = []
    for prefix, name, lowgain in MODES:
        path = os.path.join(directory, name)
        progress("kick: reading %s" % path)
        time, (emf, drive, outp, outm) = read(path, VECTORS)
        check_mode(drive, lowgain, path)
        mode = figures(time, emf, outp, outm, path)
        progress("kick: %s gain, %s" % ("low" if prefix else "high",
                                         ", ".join("%s %s" % (name, style % value) for name, value, style in mode)))
        result += [(prefix + figure, value, style) for figure, value, style in mode]
    values = {figure: value for figure, value, _ in result}
    return result + [("decay_worst_db", min(values["decay_db"], values["lowgain_decay_db"]), "%.2f")]


if __name__ == "__main__":
    raise SystemExit(main("kick", measure))
