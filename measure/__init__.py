# Geobal measurements

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def decibels(ratio):
    # Floor at -300 dB so that an exact zero (an ideal balun has no common mode) prints as a number
    return 20.0 * np.log10(np.maximum(np.abs(ratio), 1e-15))


def power_dbm(amplitude, source_ohms=50.0):
    """Available power of a source of this EMF amplitude, 50 ohm unless given."""
    return 10.0 * np.log10(np.asarray(amplitude) ** 2 / (8.0 * source_ohms) / 1e-3)


def run_directory(argv):
    if not argv:
        directory = os.environ.get("SIGNOFF_DIR", "")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        return directory
    if len(argv) == 2 and argv[0] == "--dir":
        return argv[1]
    if len(argv) == 1 and argv[0].startswith("--dir="):
        return argv[0][len("--dir="):]
    raise MeasureError("unknown arguments %r (only --dir PATH)" % " ".join(argv))


def main(name, measure, argv=None):
    """Run one measurement and print its figures, or one error line and exit status 1."""
    if argv is None:
        argv = sys.argv[1:]

    # Collect every figure before printing, so an error never follows a figure
    try:
        directory = run_directory(argv)
        if not os.path.isdir(directory):
            raise MeasureError("run folder %s does not exist" % directory)
        figures = measure(directory)
        for figure, value, style in figures:
            if not np.isfinite(value):
                raise MeasureError("%s: figure %s is not finite (%r)" % (name, figure, value))
    except MeasureError as error:
        print("measure: %s" % " ".join(str(error).split()), file=sys.stderr)
        return 1
    except Exception as error:
        text = " ".join(str(error).split())
        print("measure: %s: unexpected %s: %s" % (name, type(error).__name__, text), file=sys.stderr)
        return 1

    for figure, value, style in figures:
        print("%s = %s" % (figure, style % value))
    sys.stdout.flush()
    return 0
