"""Geobal datasheet from a sign-off run."""

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, decibels  # noqa: E402
from measure.ngdata import read, span  # noqa: E402
from measure.noise import VECTORS as NOISE_VECTORS, noise_figure  # noqa: E402
from measure.sparam import BAND, CENTRE, balance, input_to_differential, load, mixed_mode, mu  # noqa: E402
from measure.standby import CURRENTS as STANDBY_CURRENTS, EDGE, STOP, VECTORS as STANDBY_VECTORS, WAKE  # noqa: E402
from measure.step import VECTORS as STEP_VECTORS  # noqa: E402
import run_identity  # noqa: E402

MODEL_BENCHES = ("model", "model_gain")
HEADER = ["row", "where", "value", "unit", "netlist"]
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
FORMATS = {"dB": "%.2f", "dBm": "%.1f", "deg": "%.2f", "mA": "%.2f", "%": "%.1f", "mV": "%.2f",
           "V": "%.3f", "uA": "%.3f", "us": "%.3f", "": "%.4f"}
BALANCE_SPAN = (4.2e9, 6.2e9)
MU_CORNER = "fast_cold"
DPI = 100
COLOURS = {"typ": "tab:green", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:purple"}

# The model benches also print figures of the transistors, from the harmonic deck and the
# block benches that they run, and those rows come from the extraction, not the model.
TRANSISTOR_FIGURES = {"model.harmonic_iip3_dbm", "model.cubic_spread_db", "model_gain.block_sum_error_db",
                      "model.lowgain_compression_db"}


class DatasheetError(Exception):
    pass


def progress(message):
    print("datasheet: " + message, file=sys.stderr, flush=True)


# Configuration

def load_config(path):
    """Corners and rows of a configuration and its includes, each row marked with its origin."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise DatasheetError("no configuration %s" % path)
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError("cannot read %s (%s)" % (path, error))

    specification = path.name.endswith(".limits.toml")
    corners = list(config.get("corner", []))
    rows = [dict(row, project=not specification) for row in config.get("spec", [])]
    library = dict(config.get("library", {}))
    cells = list(config.get("cell", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(name)
        corners += more["corners"]
        rows += more["rows"]
        library = {**more["library"], **library}
        cells += more["cells"]
    return {"corners": corners, "rows": rows, "library": library, "cells": cells}


def drawn_cells(config):
    library = config["library"]
    if not library.get("layout"):
        return {}
    empty = {cell["name"] for cell in config["cells"] if cell.get("layout") == ""}
    return {name: library["layout"].format(cell=name) for name in library.get("cells", []) if name not in empty}


# Run folder

def run_name(folder):
    """Commit and times of the run, from the identity file that make signoff writes beside its folder."""
    try:
        return run_identity.text(run_identity.read(Path(str(folder) + ".run")))
    except run_identity.IdentityError as error:
        raise DatasheetError(str(error))


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError("no report.json in %s" % folder)
    try:
        report = json.loads(path.read_text())
        verdict, name = report["verdict"], report["name"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = [str(note) for note in spec["notes"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError("garbled %s (%s)" % (path, error))
    if not isinstance(verdict, str) or not isinstance(name, str):
        raise DatasheetError("garbled %s (verdict or name is not text)" % path)
    return {"verdict": verdict, "name": name, "date": run_name(folder), "inputs": report.get("inputs", {}),
            "items": items, "notes": notes}


def read_values(path):
    """Lines of values.csv by row, each a (where, value) pair, in the order of the file."""
    if not path.is_file():
        raise DatasheetError("no values.csv at %s" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError("%s: header %s, expected %s" % (path, header, ",".join(HEADER)))
        for number, record in enumerate(reader, start=2):
            if len(record) != len(HEADER) or not record[0] or not record[1]:
                raise DatasheetError("%s line %d: garbled record %s" % (path, number, record))
            try:
                value = float(record[2])
            except ValueError:
                raise DatasheetError("%s line %d: value %r is not a number" % (path, number, record[2]))
            if not math.isfinite(value):
                raise DatasheetError("%s line %d: value %r is not finite" % (path, number, record[2]))
            values.setdefault(record[0], []).append({"where": record[1], "value": value, "unit": record[3]})
    return values


def printed_figures(directory, logs=("run.log", "post.log")):
    """Figures that a run printed as "name = number", from its logs."""
    figures = {}
    for name in logs:
        path = directory / name
        if path.is_file():
            printed = set()
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    if match[1] in printed:
                        raise DatasheetError("%s prints %s twice" % (path, match[1]))
                    printed.add(match[1])
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        raise DatasheetError("%s: garbled figure line %r" % (path, line))
    return figures


def command_figure(folder, bench, corner, name):
    """A figure that a command bench printed at one corner, from its command.log."""
    path = folder / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise DatasheetError("no %s" % path)
    figures = printed_figures(path.parent, ("command.log",))
    if name not in figures:
        raise DatasheetError("%s prints no %s" % (path, name))
    if not math.isfinite(figures[name]):
        raise DatasheetError("%s: %s is not finite" % (path, name))
    return figures[name]


def one_db_text(config, folder, name):
    """The input level where a mode's gain has fallen 1 dB, at typ and at the corner where it is least."""
    levels = {corner["name"]: command_figure(folder, "model", corner["name"], name)
              for corner in config["corners"]}
    least = min(levels, key=levels.get)
    return "%.1f dBm at typ and %.1f dBm at %s, the least of the corners" % (levels["typ"], levels[least], least)


def package_gain_text(config, folder):
    """Sds21 in the package at 5.2 GHz in high gain, at typ and at the corner where it is least."""
    gains = {}
    for corner in [corner["name"] for corner in config["corners"]]:
        directory = folder / "spec" / "package" / corner
        figures = printed_figures(directory)
        if "sds21_db" not in figures:
            raise DatasheetError("%s prints no sds21_db" % directory)
        if not math.isfinite(figures["sds21_db"]):
            raise DatasheetError("%s: sds21_db is not finite" % directory)
        gains[corner] = figures["sds21_db"]
    least = min(gains, key=gains.get)
    return "%.1f dB at typ and %.1f dB at %s, the least of the corners" % (gains["typ"], gains[least], least)


def standby_tail_table(config, folder):
    """Supply current after iref stops, and the wake-up, at every corner from the standby bench."""
    names = ["idd_1us_ua", "idd_5us_ua", "idd_20us_ua", "standby_ua", "wake_us"]
    body = []
    for corner in [corner["name"] for corner in config["corners"]]:
        directory = folder / "spec" / "standby" / corner
        figures = printed_figures(directory)
        cells = [corner]
        for prefix in ("", "lowgain_"):
            for name in names:
                if prefix + name not in figures:
                    raise DatasheetError("%s prints no %s" % (directory, prefix + name))
        for name in names:
            high, low = figures[name], figures["lowgain_" + name]
            cells.append("%.3f" % max(high, low))
        body.append(cells)
    header = ["Corner", "1 us (uA)", "5 us (uA)", "20 us (uA)", "50 us (uA)", "Wake-up (us)"]
    return markdown(header, body)


# Rows

def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError("row %s has neither min nor max" % row["name"])
    return min(margins)


def worst(row, lines):
    return min(lines, key=lambda line: margin(row, line["value"]))


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "min" in row:
        return "at least %g%s" % (row["min"], unit)
    return "at most %g%s" % (row["max"], unit)


def number(row, value):
    form = FORMATS.get(row.get("unit", ""), "%.4g")

    # Keep a small nonzero value visible, which a fixed point would print as zero
    if value != 0 and form.endswith("f") and abs(value) < 0.5 * 10 ** -int(form[2:-1]):
        return "%.1e" % value
    return form % value


def quantity(row, value):
    return number(row, value) + (" " + row["unit"] if row.get("unit") else "")


def source(row, config, report):
    if row["figure"].split(".")[0] in MODEL_BENCHES and row["figure"] not in TRANSISTOR_FIGURES:
        return "model"
    drawn = drawn_cells(config)
    extracted = [name for name, layout in drawn.items() if layout in report["inputs"]]
    if not extracted:
        return "schematic"
    if len(extracted) == len(drawn):
        return "extraction"
    return "extraction of " + ", ".join(extracted)


def status(row, report, measured):
    """The sign-off's own verdict on a row, as report.json gives it."""
    if not measured:
        return "not measured"
    if row.get("stretch"):
        prefix = "stretch row %s, " % row["name"]
        for note in report["notes"]:
            if note.startswith(prefix):
                return "met" if note[len(prefix):].startswith("met") else "not met"
        raise DatasheetError("report.json has no note on stretch row %s" % row["name"])
    item = report["items"].get(row["name"])
    if item is None:
        raise DatasheetError("report.json has no item for row %s" % row["name"])
    return {"pass": "met", "fail": "not met"}.get(item.get("status"), str(item.get("status")))


def check_lines(row, lines, corner_names):
    """Refuse lines that do not fit the row: two for a 3-sigma row, one a corner otherwise."""
    name = row["name"]
    for line in lines:
        if line["unit"] != row.get("unit", ""):
            raise DatasheetError("row %s: unit %r in values.csv, %r in the configuration"
                                 % (name, line["unit"], row.get("unit", "")))
    if row.get("statistic") == "3sigma":
        if len(lines) != 2 or any("3sigma" not in line["where"] for line in lines):
            raise DatasheetError("row %s: a 3-sigma row needs two 3sigma lines, values.csv has %s"
                                 % (name, [line["where"] for line in lines]))
        return
    wheres = [line["where"] for line in lines]
    if len(set(wheres)) != len(wheres):
        raise DatasheetError("row %s: corner given twice in values.csv (%s)" % (name, ", ".join(wheres)))
    allowed = row.get("corners", corner_names)
    for where in wheres:
        if where not in allowed:
            raise DatasheetError("row %s: values.csv has it at %s, which is not one of its corners" % (name, where))


def typical(row, lines, folder):
    for line in lines:
        if line["where"] == "typ":
            return quantity(row, line["value"])
    bench, figure = row["figure"].split(".", 1)
    directory = folder / "spec" / bench / "typ"
    if not directory.is_dir():
        return ""
    figures = printed_figures(directory)
    if figure not in figures:
        raise DatasheetError("%s prints no %s" % (directory, figure))
    return "%s (no mismatch)" % quantity(row, figures[figure])


def row_cells(row, lines, folder, config, report):
    """Cells of one row of the table: row, about, limit, typical, worst, where, source, status."""
    label = row["name"]
    marks = [mark for mark, flag in (("project", row["project"]), ("stretch", row.get("stretch"))) if flag]
    if marks:
        label += " (%s)" % ", ".join(marks)
    cells = [label, row["about"], limit_text(row)]
    if not lines:
        return cells + ["", "", "", source(row, config, report), status(row, report, False)]

    pick = worst(row, lines)
    if row.get("statistic") == "3sigma":
        low, high = sorted(line["value"] for line in lines)
        value = "%s to %s" % (number(row, low), quantity(row, high))
    else:
        value = quantity(row, pick["value"])
    return cells + [typical(row, lines, folder), value, pick["where"], source(row, config, report),
                    status(row, report, True)]


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in body])


def in_order(rows):
    return [row for row in rows if not row["project"]] + [row for row in rows if row["project"]]


def rows_table(config, values, folder, report):
    corner_names = [corner["name"] for corner in config["corners"]]
    rows = config["rows"]
    known = {row["name"] for row in rows}
    for name in values:
        if name not in known:
            raise DatasheetError("values.csv holds row %s, which the configuration does not have" % name)

    body = []
    for row in in_order(rows):
        lines = values.get(row["name"], [])
        if lines:
            check_lines(row, lines, corner_names)
        body.append(row_cells(row, lines, folder, config, report))
    header = ["Row", "About", "Limit", "Typical", "Worst", "Where", "Source", "Status"]
    return markdown(header, body), body


def unmeasured_text(body):
    names = ["`%s`" % cells[0].split()[0] for cells in body if cells[-1] == "not measured"]
    if not names:
        return "Every row is measured in this run."
    if len(names) == 1:
        return "The row %s is not measured in this run." % names[0]
    return "The rows %s and %s are not measured in this run." % (", ".join(names[:-1]), names[-1])


def corner_figures_table(config, values):
    corner_names = [corner["name"] for corner in config["corners"]]
    body = []
    for row in in_order(config["rows"]):
        lines = {line["where"]: line["value"] for line in values.get(row["name"], [])}
        if len(lines) > 1 and row.get("statistic") is None:
            body.append([row["name"], row.get("unit", "")]
                        + [number(row, lines[name]) if name in lines else "" for name in corner_names])
    return markdown(["Row", "Unit"] + corner_names, body)


def corners_table(config):
    body = []
    for corner in config["corners"]:
        passives = sorted({corner.get(key, "typ") for key in ("res", "cap", "hbt")})
        body.append([corner["name"], corner["process"], "%g V" % corner["vdd"], "%g C" % corner["temp"],
                     ", ".join(passives)])
    return markdown(["Corner", "MOS", "Supply", "Temperature", "Resistors, capacitors, HBT"], body)


# Curves

def guarded(call, *args):
    try:
        return call(*args)
    except MeasureError as error:
        raise DatasheetError(str(error))


def sparam_file(folder, where, name="sparam.dat"):
    path = folder / "spec" / "sparam" / where / name
    frequency, s = guarded(load, str(path))
    return frequency, s


def step_file(folder, where):
    path = folder / "spec" / "step" / where / "step.dat"
    time, (drive, mid, lna, load) = guarded(read, str(path), STEP_VECTORS)
    return time, drive, mid, lna, load


def standby_file(folder, where, name="standby.dat"):
    path = folder / "spec" / "standby" / where / name
    time, vectors = guarded(read, str(path), STANDBY_VECTORS)
    return time, dict(zip(STANDBY_VECTORS, vectors))


def noise_file(folder, where):
    path = folder / "spec" / "noise" / where / "noise.dat"
    frequency, (inoise, _) = guarded(read, str(path), NOISE_VECTORS)
    if np.any(inoise < 0):
        raise DatasheetError("%s: negative noise density" % path)
    return frequency, inoise


def save(figure, path, caption, label):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Quantize to 64 colours, which keeps every curve legible and quarters the file
    info = PngInfo()
    info.add_text("Description", "Generated by scripts/datasheet.py from " + label)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True, pnginfo=info)
    progress("wrote %s (%.0f kB)" % (path, path.stat().st_size / 1024))


def plot_sparam(folder, corners, path, label):
    figure, (wide, band_axis) = plt.subplots(1, 2, figsize=(6, 4), width_ratios=(1.25, 1))
    for corner in corners:
        frequency, s = sparam_file(folder, corner)
        mixed = mixed_mode(frequency, s)
        ghz = frequency / 1e9
        band = span(frequency, *BALANCE_SPAN)
        colour = COLOURS.get(corner)

        # draw the three curves of this corner on both spans
        for curve, style in ((mixed[:, 0, 2], "-"), (mixed[:, 1, 2], "--"), (s[:, 0, 0], ":")):
            wide.semilogx(ghz, decibels(curve), style, color=colour, linewidth=1)
            band_axis.plot(ghz[band], decibels(curve[band]), style, color=colour, linewidth=1,
                           label=corner if style == "-" else None)

    # mark the matched band and the limits
    band_axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88")
    band_axis.hlines(-8, BAND[0] / 1e9, BAND[1] / 1e9, color="k", linewidth=1.2)
    band_axis.plot([CENTRE / 1e9], [9], "k^", markersize=5)
    for axis in (wide, band_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.set_ylim(-45, 25)
        axis.set_xlabel("frequency (GHz)")
    wide.set_xlim(0.1, 20)
    wide.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    wide.set_ylabel("dB")
    wide.set_title("0.1 to 20 GHz", fontsize=9)
    band_axis.set_title("4.2 to 6.2 GHz, with the limits", fontsize=9)
    wide.legend(*band_axis.get_legend_handles_labels(), loc="center left", bbox_to_anchor=(0, 0.42), fontsize=7,
                title="solid Sds21, dashed Scs21,\ndotted S11", title_fontsize=7)
    figure.suptitle("Sds21, Scs21 and S11, every corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, label + ", bench sparam", label)


def plot_noise(folder, corners, path, label):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in corners:
        frequency, inoise = noise_file(folder, corner)
        axis.plot(frequency / 1e9, noise_figure(inoise), color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axis.plot([CENTRE / 1e9], [5.0], "kv", label="limit at 5.2 GHz")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Noise figure, every corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench noise", label)


def plot_modes(folder, corners, path, label):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(6, 3.6))
    for corner in corners:
        colour = COLOURS.get(corner)
        for name, style in (("sparam.dat", "-"), ("sparam_lowgain.dat", "--")):
            frequency, s = sparam_file(folder, corner, name)
            band = span(frequency, *BALANCE_SPAN)
            ghz = frequency[band] / 1e9
            gain_axis.plot(ghz, decibels(mixed_mode(frequency, s)[band, 0, 2]), style, color=colour,
                           linewidth=1, label=corner if style == "-" else None)
            match_axis.plot(ghz, decibels(s[band, 0, 0]), style, color=colour, linewidth=1)

    # mark the matched band and the limits
    for axis in (gain_axis, match_axis):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88")
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("frequency (GHz)")
    match_axis.hlines(-8, BAND[0] / 1e9, BAND[1] / 1e9, color="k", linewidth=1.2)
    gain_axis.set_ylabel("Sds21 (dB)")
    match_axis.set_ylabel("S11 (dB)")
    gain_axis.set_title("Sds21", fontsize=9)
    match_axis.set_title("S11, with the limit", fontsize=9)
    gain_axis.legend(fontsize=7, title="solid high gain,\ndashed low gain", title_fontsize=7)
    figure.suptitle("Both gain modes, every corner", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench sparam", label)


def plot_step(folder, corners, path, label):
    figure, (drive_axis, current_axis, mid_axis) = plt.subplots(3, 1, figsize=(6, 5), sharex=True,
                                                                 height_ratios=(1, 2, 1.4))
    for corner in corners:
        time, drive, mid, lna, load = step_file(folder, corner)
        colour = COLOURS.get(corner)
        drive_axis.plot(time * 1e9, drive, color=colour, linewidth=1)
        current_axis.plot(time * 1e9, lna * 1e3, color=colour, linewidth=1, label=corner)
        current_axis.plot(time * 1e9, load * 1e3, color=colour, linewidth=1, linestyle="--")
        mid_axis.plot(time * 1e9, mid, color=colour, linewidth=1)
    drive_axis.set_ylabel("drive (V)", fontsize=8)
    current_axis.set_ylabel("M1 in Ls (solid), load\nin Ld (dashed) (mA)", fontsize=8)
    mid_axis.set_ylabel("mid (V)", fontsize=8)
    mid_axis.set_xlabel("time (ns)")
    for axis in (drive_axis, current_axis, mid_axis):
        axis.grid(True, alpha=0.3)
    current_axis.legend(fontsize=7, ncol=2)
    drive_axis.set_title("Gain step, lowgain up and down through 1 kohm", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench step", label)


def plot_standby(folder, corners, path, label):
    figure, (tail_axis, wake_axis) = plt.subplots(1, 2, figsize=(6, 3.2))
    for corner in corners:
        time, vectors = standby_file(folder, corner)
        colour = COLOURS.get(corner)

        # draw the supply current after iref stops
        points = np.nonzero((time > STOP + EDGE) & (time < WAKE))[0]
        tail_axis.loglog((time[points] - STOP) * 1e6, vectors["idd"][points] * 1e6, color=colour,
                         linewidth=1, label=corner)

        # draw each branch current after iref returns, against its final value
        points = span(time, WAKE, time[-1])
        for index, (name, _) in enumerate(STANDBY_CURRENTS):
            current = vectors[name][points]
            final = np.mean(current[-10:])
            wake_axis.plot((time[points] - WAKE) * 1e6, current / final, color=colour, linewidth=1,
                           linestyle=("-", "--", ":", "-.")[index],
                           label=(corner if index == 0 else None))
    tail_axis.axhline(1.0, color="black", linewidth=0.8)
    tail_axis.axvline(50.0, color="0.5", linewidth=0.8)
    tail_axis.set_xlabel("time after iref stops (us)")
    tail_axis.set_ylabel("supply current (uA)")
    tail_axis.set_title("Standby, high gain", fontsize=10)
    tail_axis.legend(fontsize=7)
    wake_axis.axvline(1.0, color="black", linewidth=0.8)
    wake_axis.set_xlim(0, 2)
    wake_axis.set_ylim(0, 1.1)
    wake_axis.set_xlabel("time after iref returns (us)")
    wake_axis.set_ylabel("current / final")
    wake_axis.set_title("Wake-up, Ld solid, Lt dashed,\nLbp dotted, Lbm dash-dot", fontsize=8)
    for axis in (tail_axis, wake_axis):
        axis.grid(True, alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench standby", label)


def balance_curves(frequency, s, path):
    pairs = [guarded(balance, s[index, 1, 0], s[index, 2, 0], path) for index in range(frequency.size)]
    return np.array(pairs).T


def sample_band(spread):
    """Mean, mean less and plus three sigma, least and most over the first axis of the samples."""
    if spread.shape[0] < 2:
        raise DatasheetError("a spread needs at least two mismatch samples, the run has %d" % spread.shape[0])

    # Take sigma with one degree of freedom less, as a sample of 40 needs
    mean, sigma = spread.mean(axis=0), spread.std(axis=0, ddof=1)
    return mean, mean - 3 * sigma, mean + 3 * sigma, spread.min(axis=0), spread.max(axis=0)


def plot_balance(folder, corner, samples, path, label):
    frequency, s = sparam_file(folder, corner)
    band = span(frequency, *BALANCE_SPAN)
    nominal = balance_curves(frequency[band], s[band], corner)

    # collect the mismatch samples on the same grid
    spread = []
    for index in range(1, samples + 1):
        where = "%s_sample_%d" % (corner, index)
        sample_frequency, sample_s = sparam_file(folder, where)
        if sample_frequency.shape != frequency.shape or not np.allclose(sample_frequency, frequency):
            raise DatasheetError("%s: frequency grid differs from that of %s" % (where, corner))
        spread.append(balance_curves(frequency[band], sample_s[band], where))
    mean, low, high, least, most = sample_band(np.array(spread))

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ghz = frequency[band] / 1e9
    for axis, index, unit in ((axes[0], 0, "imbalance (dB)"), (axes[1], 1, "phase error (deg)")):
        axis.fill_between(ghz, low[index], high[index], color="tab:blue", alpha=0.2, linewidth=0,
                          label="mean and 3 sigma")
        axis.plot(ghz, mean[index], "--", color="tab:blue", linewidth=1.2, label="mean")
        axis.plot(ghz, least[index], ":", color="tab:blue", linewidth=0.8, label="least and most")
        axis.plot(ghz, most[index], ":", color="tab:blue", linewidth=0.8)
        axis.plot(ghz, nominal[index], color="k", linewidth=1, label="no mismatch")
        axis.axvline(CENTRE / 1e9, color="0.5", linewidth=0.6)
        axis.set_ylabel(unit, fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].set_xlabel("frequency (GHz)")
    axes[0].set_title("Balance at %s, %d mismatch samples" % (corner, samples), fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench sparam", label)


def plot_mu(folder, corner, bound, path, label):
    frequency, s = sparam_file(folder, corner)
    stability = mu(input_to_differential(mixed_mode(frequency, s)))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(frequency / 1e9, stability, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axis.axhline(bound, color="k", linewidth=0.8, label="limit")
    axis.set_xlim(0.1, 20)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_ylim(0, max(2.0, 1.1 * float(np.max(stability[np.isfinite(stability)]))))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("mu")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Stability factor mu, %s" % corner, fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, label + ", bench sparam", label)


def mismatch_row(config, figure):
    for row in config["rows"]:
        if row["figure"] == figure and row.get("samples"):
            if len(row.get("corners", [])) != 1:
                raise DatasheetError("mismatch row %s needs exactly one corner" % row["name"])
            return row["corners"][0], row["samples"]
    raise DatasheetError("no mismatch row on %s in the configuration" % figure)


def limit_of(config, name, key):
    for row in config["rows"]:
        if row["name"] == name:
            return row[key]
    raise DatasheetError("no row %s in the configuration" % name)


def curves(config, folder, output, label):
    corners = [corner["name"] for corner in config["corners"]]
    corner, samples = mismatch_row(config, "sparam.imbalance_db")
    plot_sparam(folder, corners, output / "datasheet_sparam.png", label)
    plot_noise(folder, corners, output / "datasheet_nf.png", label)
    plot_balance(folder, corner, samples, output / "datasheet_balance.png", label)
    plot_mu(folder, MU_CORNER, limit_of(config, "mu", "min"), output / "datasheet_mu.png", label)
    plot_modes(folder, corners, output / "datasheet_modes.png", label)
    plot_step(folder, corners, output / "datasheet_step.png", label)
    plot_standby(folder, corners, output / "datasheet_standby.png", label)


# Datasheet

def fill(template, fields, path):
    def replace(match):
        if match[1] not in fields:
            raise DatasheetError("%s: unknown placeholder {{%s}}" % (path, match[1]))
        return fields[match[1]]
    return PLACEHOLDER.sub(replace, template)


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def build(folder, template, output, config_path=None):
    folder, template, output = Path(folder), Path(template), Path(output)
    if not folder.is_dir():
        raise DatasheetError("no run folder %s" % folder)
    if not template.is_file():
        raise DatasheetError("no template %s" % template)
    report = read_report(folder)
    command = "signoff run signoff/%s.toml" % report["name"]
    config = load_config(config_path or "signoff/%s.toml" % report["name"])
    values = read_values(folder / "spec" / "values.csv")
    progress("%s of %s, verdict %s, %d rows in values.csv"
             % (command, report["date"], report["verdict"], len(values)))

    # tables
    table, body = rows_table(config, values, folder, report)
    label = "%s of %s" % (command, report["date"])
    fields = {
        "run": "`%s` of %s (verdict %s)" % (command, report["date"], report["verdict"]),
        "rows": table,
        "unmeasured": unmeasured_text(body),
        "corner_figures": corner_figures_table(config, values),
        "corners": corners_table(config),
        "highgain_limit": one_db_text(config, folder, "harmonic_limit_dbm"),
        "lowgain_limit": one_db_text(config, folder, "lowgain_limit_dbm"),
        "standby_tail": standby_tail_table(config, folder),
        "package_gain": package_gain_text(config, folder),
    }
    text = fill(template.read_text(), fields, template)

    # curves
    output.mkdir(parents=True, exist_ok=True)
    curves(config, folder, output, label)

    banner = ("<!-- Generated by scripts/datasheet.py from %s and the run folder of `%s` "
              "of %s, verdict %s. Edit the template, not this file. -->\n\n"
              % (shown(template), command, report["date"], report["verdict"]))
    (output / "datasheet.md").write_text(banner + text)
    progress("wrote %s, %d rows, %d not measured"
             % (output / "datasheet.md", len(body), sum(cells[-1] == "not measured" for cells in body)))


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", help="run folder of signoff run, such as build/signoff/geobal")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder for datasheet.md and its curves")
    parser.add_argument("--config", help="configuration, by default that of the run's name")
    args = parser.parse_args(argv)
    try:
        build(args.run, args.template, args.output, args.config)
    except DatasheetError as error:
        sys.exit("datasheet: " + " ".join(str(error).split()))


if __name__ == "__main__":
    main(sys.argv[1:])
