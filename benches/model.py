# Geobal model benches

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, decibels, harmonic, progress, sparam, twotone
from measure import model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "cells" / "geobal.spice"
OSDI = ROOT / "build" / "geobal.osdi"
TOP_INCLUDE = re.compile(r"(?im)^\.include\s+\S*cells/geobal\.spice\s*$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|undefined parameter|no such vector|could not find")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("%s not set; run this bench through signoff" % " ".join(missing))
    if not OSDI.is_file():
        raise MeasureError("%s is missing; run make model first" % OSDI)
    return [Path(os.environ[name]) for name in names]


def stages():
    """The top level without its leaf includes, which come from the sign-off netlist."""
    text = TOP.read_text()
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if Path(name).stem not in ("lna", "balun", "bias", "outmatch"):
            raise MeasureError("%s includes %s, which the sign-off netlist does not hold" % (TOP, name))
    return re.sub(r"(?im)^\.include\s+.*$", "", text)


def compose(deck, extra, header=None, netlist=None):
    """A deck with the corner's header and cells in place of its include of the top level."""
    lines = (BENCHES / deck).read_text().split("\n")
    body = "\n".join(lines[1:])
    if TOP_INCLUDE.search(body):
        body = TOP_INCLUDE.sub(lambda _: stages(), body)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    parts = [lines[0], ".control", "pre_osdi %s" % OSDI, ".endc"]
    if header:
        parts += ['.include "%s"' % header, '.include "%s"' % netlist]
    return "\n".join(parts + [body] + extra + [".end", ""])


def start(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / (name + ".sp")).write_text(text)
    log = open(folder / (name + ".log"), "w")
    progress("model: running %s in %s" % (name, folder))
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(folder, name, job):
    process, log = job
    status = process.wait()
    log.close()
    text = (folder / (name + ".log")).read_text(errors="replace")
    found = FAILURE.search(text)
    if status != 0 or found:
        line = text[found.start():].split("\n")[0].strip() if found else "exit status %d" % status
        raise MeasureError("ngspice failed on %s: %s; see %s" % (name, line, folder / (name + ".log")))


def simulate(folder, name, text):
    finish(folder, name, start(folder, name, text))


def blocks(directory, header, netlist):
    """The LNA into the balun, the LNA's drain admittance, then the balun driven through it."""
    simulate(directory / "lna", "lna", compose("lna.spice", [], header, netlist))
    lna = model.lna_gain(directory / "lna")
    simulate(directory / "lna_output", "lna_output", compose("lna_output.spice", [], header, netlist))
    resistance, capacitance = model.norton(directory / "lna_output")
    extra = [".param rnorton=%.9g cnorton=%.9g" % (resistance, capacitance)]
    simulate(directory / "balun", "balun", compose("balun.spice", extra, header, netlist))
    balun, imbalance, phase_error = model.balun_gain(directory / "balun")
    progress("model: lna %.3f dB, balun %.3f dB, norton %.4g ohm %.4g F"
             % (decibels(lna), decibels(balun), resistance, capacitance))
    return lna, balun, imbalance, phase_error


def figures_of(directory, measure):
    return {name: value for name, value, _ in measure(str(directory))}


def run(mode):
    directory, header, netlist = environment()

    # Start the whole circuit and the harmonic deck beside the block benches
    circuit = start(directory / "sparam", "sparam", compose("sparam.spice", [], header, netlist))
    if mode == "full":
        levels = start(directory / "harmonic", "harmonic", compose("harmonic.spice", [], header, netlist))
    lna, balun, imbalance, phase_error = blocks(directory, header, netlist)

    # Fit the cubic term on the harmonic levels
    cubic = 0.0
    printed = []
    if mode == "full":
        finish(directory / "harmonic", "harmonic", levels)
        fitted = figures_of(directory / "harmonic", harmonic.measure)
        cubic = fitted["cubic_mag_per_v2"] * np.exp(1j * np.radians(fitted["cubic_angle_deg"]))
        for name in ("gain0_db", "cubic_mag_per_v2", "cubic_angle_deg", "iip3_dbm", "iip3_compression_dbm",
                     "compression_db", "hd3_dbc"):
            printed.append(("harmonic_" + name, fitted[name]))
        printed.append(("cubic_spread_db", fitted["cubic_spread_db"]))

    # Run the compiled model at small signal
    values = model.parameters(lna, balun, imbalance, phase_error, model.cubic_parameter(cubic))
    card = model.model_card(values)
    simulate(directory / "model_sparam", "model_sparam", compose("model_sparam.spice", [card]))
    small = model.small_signal(directory / "model_sparam")

    # Compare with the whole circuit's own S-parameters
    finish(directory / "sparam", "sparam", circuit)
    whole = figures_of(directory / "sparam", sparam.measure)["sds21_db"]
    block_sum = float(decibels(lna) + decibels(balun))
    printed += [("model_" + name, value) for name, value in values]
    printed += [
        ("sds21_db", small["sds21_db"]),
        ("imbalance_db", small["imbalance_db"]),
        ("phase_error_deg", small["phase_error_deg"]),
        ("block_sum_db", block_sum),
        ("circuit_sds21_db", whole),
        ("block_sum_error_db", model.gain_error(block_sum, whole)),
    ]

    # Run the model with two tones
    if mode == "full":
        simulate(directory / "model_twotone", "model_twotone", compose("model_twotone.spice", [card]))
        printed += list(figures_of(directory / "model_twotone", twotone.measure).items())
        printed.append(("gain_error_db", model.gain_error(small["sds21_db"], whole)))
    return printed


def main(argv):
    if len(argv) != 1 or argv[0] not in ("gain", "full"):
        print("usage: python3 -m benches.model gain|full", file=sys.stderr)
        return 2
    try:
        printed = run(argv[0])
        for name, value in printed:
            if not np.isfinite(value):
                raise MeasureError("figure %s is not finite (%r)" % (name, value))
    except MeasureError as error:
        print("model: %s" % " ".join(str(error).split()), file=sys.stderr)
        return 1
    for name, value in printed:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
