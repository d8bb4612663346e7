# Datasheet generator

import datetime
import json
import os
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
from wrdata import FREQUENCY, from_mixed, three_port, write, write_noise, write_sparam  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/datasheet_config.toml"
TEMPLATE = ROOT / "tests" / "cases" / "datasheet_template.md"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
SIGMA_WHERE = '"slow_cold, 3sigma of 3 samples"'
DRAWN = {"build/gds/lna.gds": "0", "build/gds/balun.gds": "0", "build/gds/bias.gds": "0"}
STAMP = datetime.datetime(2026, 12, 23, 12, tzinfo=datetime.timezone.utc).timestamp()
IDENTITY = ("commit 0123456789abcdef0123456789abcdef01234567\ntree clean\n"
            "started 2026-12-20T09:05:00Z\nended 2026-12-20T09:16:30Z\n")
RUN = "commit 0123456, 2026-12-20 09:05 to 09:16 UTC"
NOISE_FREQUENCY = 4.2e9 + 0.05e9 * np.arange(41)


def corner_records(row, unit, values):
    return ["%s,%s,%s,%s,schematic" % (row, corner, value, unit) for corner, value in zip(CORNERS, values)]


GOOD = (corner_records("sds21", "dB", [17.7, 15.1, 17.2, 20.1])
        + corner_records("nf", "dB", [1.85, 2.36, 1.56, 1.39])
        + ["imbalance,%s,-0.103,dB,schematic" % SIGMA_WHERE, "imbalance,%s,0.34,dB,schematic" % SIGMA_WHERE]
        + corner_records("mu", "", [1.0514, 1.0464, 1.0472, 1.0575])
        + ["nf_stretch,typ,1.85,dB,schematic"]
        + corner_records("bias_margin_vb", "mV", [5.02, 6.59, 7.47, 4.49]))


def replaced(records, row, lines):
    return [record for record in records if not record.startswith(row + ",")] + lines


def write_run(tmp_path, records, inputs=DRAWN, statuses=None):
    """A run folder with report.json, values.csv and the printed figures at typ."""
    folder = tmp_path / "run"
    (folder / "spec" / "sparam" / "typ").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(record + "\n" for record in records))
    (folder / "spec" / "sparam" / "typ" / "post.log").write_text(
        "sparam: reading sparam.dat\nsds21_db = 17.7000\nimbalance_db = -0.0464\nphase_error_deg = 0.2313\n")

    # record the verdict of each row as the sign-off does
    statuses = statuses or {}
    names = {record.split(",")[0] for record in records}
    items = [{"name": name, "status": statuses.get(name, "pass"), "text": ""}
             for name in sorted(names - {"nf_stretch"})]
    items.append({"name": "iip3", "status": "fail", "text": "there is no [[bench]] named model yet"})
    notes = ["outmatch: simulated from the SPICE netlist, with no layout extracted"]
    if "nf_stretch" in names:
        notes.append("stretch row nf_stretch, %s on the schematic: 1.85 dB (at most 3.5) at typ"
                     % statuses.get("nf_stretch", "met"))
    report = {"name": "geobal", "verdict": "OPEN", "inputs": inputs,
              "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}
    (folder / "report.json").write_text(json.dumps(report))
    os.utime(folder / "report.json", (STAMP, STAMP))
    (tmp_path / "run.run").write_text(IDENTITY)
    return folder


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def write_curves(folder, samples=3):
    """S-parameters at every corner and sample, and noise at every corner."""
    s = from_mixed(s11=0.1, sds21=polar(5, 30), ssd12=0.01, sdd22=0.2, scs21=0.05)
    places = CORNERS + ["slow_cold_sample_%d" % index for index in range(1, samples + 1)]
    for index, where in enumerate(places):
        directory = folder / "spec" / "sparam" / where
        directory.mkdir(parents=True, exist_ok=True)
        tilted = s.copy()
        tilted[:, 1, 0] *= 1 + 0.01 * index
        write_sparam(str(directory), tilted)
    for corner in CORNERS:
        directory = folder / "spec" / "noise" / corner
        directory.mkdir(parents=True, exist_ok=True)
        write_noise(str(directory), np.full(NOISE_FREQUENCY.shape, 0.65e-9), NOISE_FREQUENCY)

    # model figures of every corner
    write_limits(folder, [-4.64, -5.2, -4.9, -5.61])

    # gain step with a 10 ns settling after each edge
    time = np.linspace(0, 750e-9, 751)
    drive = np.where((time > 50.5e-9) & (time < 400.5e-9), 1.2, 0.0)
    current = np.where(time < 50e-9, 3.8e-3, np.where(time < 400e-9, 0.95e-3 + 2.85e-3 * np.exp(-(time - 50e-9) / 10e-9),
                                                       3.8e-3 - 2.85e-3 * np.exp(-(time - 400e-9) / 10e-9)))
    for corner in CORNERS:
        directory = folder / "spec" / "step" / corner
        directory.mkdir(parents=True, exist_ok=True)
        write(str(directory / "step.dat"), time, [drive, np.full(time.shape, 0.5), np.full(time.shape, 3.8e-3), current])

    # standby with a 1/t tail and a 0.2 us wake-up
    time = np.linspace(0, 56e-6, 5601)
    iref = np.where((time > 1.005e-6) & (time < 51.005e-6), 0.0, 50e-6)
    idd = np.where(time < 1e-6, 6e-3, 2e-6 / np.maximum(time - 1e-6, 1e-9) * 1e-6 + 0.3e-6)
    woken = 1 - np.exp(-np.maximum(time - 51e-6, 0) / 0.2e-6)
    branch = [level * np.where(time < 1e-6, 1.0, np.where(time < 51e-6, 0.0, woken)) for level in (3.8e-3, 0.8e-3, 1.1e-3, 0.8e-3)]
    for corner in CORNERS:
        directory = folder / "spec" / "standby" / corner
        directory.mkdir(parents=True, exist_ok=True)
        write(str(directory / "standby.dat"), time, [np.zeros(time.shape), iref, idd] + branch)
    write_standby_figures(folder)
    write_package_figures(folder)


def write_package_figures(folder, gains=(11.68, 9.17, 10.99, 14.01)):
    for corner, gain in zip(CORNERS, gains):
        directory = folder / "spec" / "package" / corner
        directory.mkdir(parents=True, exist_ok=True)
        (directory / "post.log").write_text("package: reading\nreflection_max = 0.9921\nsds21_db = %s\n"
                                            "lowgain_sds21_db = 1.37\n" % gain)


def write_standby_figures(folder, high=(28.7, 5.62, 1.9, 0.56, 0.372), low=(28.6, 5.61, 1.8, 0.55, 0.371)):
    names = ["idd_1us_ua", "idd_5us_ua", "idd_20us_ua", "standby_ua", "wake_us"]
    for corner in CORNERS:
        lines = ["standby: reading"]
        lines += ["%s = %s" % (name, value) for name, value in zip(names, high)]
        lines += ["lowgain_%s = %s" % (name, value) for name, value in zip(names, low)]
        (folder / "spec" / "standby" / corner / "post.log").write_text("\n".join(lines) + "\n")


def write_limits(folder, levels, high_levels=(-15.5, -14.92, -15.11, -16.88)):
    for corner, level, high in zip(CORNERS, levels, high_levels):
        directory = folder / "spec" / "model" / corner
        directory.mkdir(parents=True, exist_ok=True)
        (directory / "command.log").write_text("model: running harmonic\niip3_dbm = -5.1\nharmonic_limit_dbm = %s\n"
                                               "lowgain_limit_dbm = %s\n" % (high, level))


def table(folder):
    """Cells of the rows table by row name."""
    config = datasheet.load_config(CONFIG)
    values = datasheet.read_values(folder / "spec" / "values.csv")
    _, body = datasheet.rows_table(config, values, folder, datasheet.read_report(folder))
    return {cells[0].split()[0]: cells[1:] for cells in body}


def generate(folder, output):
    datasheet.main([str(folder), "--template", str(TEMPLATE), "--output", str(output), "--config", CONFIG])
    return (output / "datasheet.md").read_text()


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Worst pick
@pytest.mark.parametrize("row, limit, values, worst, where", [
    ("sds21", "at least 9 dB", [17.7, 15.1, 17.2, 20.1], "15.10 dB", "slow_hot"),
    ("sds21", "at least 9 dB", [15.1, 17.7, 20.1, 17.2], "15.10 dB", "typ"),
    ("sds21", "at least 9 dB", [20.1, 17.2, 17.7, 15.1], "15.10 dB", "fast_cold"),
    ("nf", "at most 5 dB", [1.85, 2.36, 1.56, 1.39], "2.36 dB", "slow_hot"),
    ("nf", "at most 5 dB", [2.36, 1.85, 1.39, 1.56], "2.36 dB", "typ"),
    ("nf", "at most 5 dB", [1.39, 1.56, 1.85, 2.36], "2.36 dB", "fast_cold"),
])
def test_worst_is_nearest_the_limit(tmp_path, row, limit, values, worst, where):
    print("datasheet test: %s, worst at %s" % (row, where))
    folder = write_run(tmp_path, replaced(GOOD, row, corner_records(row, "dB", values)))
    cells = table(folder)[row]
    assert cells[1] == limit
    assert cells[3:5] == [worst, where]


def test_records_in_any_order_give_one_table(tmp_path):
    forward = table(write_run(tmp_path / "forward", GOOD))
    backward = table(write_run(tmp_path / "backward", GOOD[::-1]))
    assert forward == backward


def test_typical_is_the_typ_line(tmp_path):
    cells = table(write_run(tmp_path, GOOD))
    assert cells["sds21"][2] == "17.70 dB"
    assert cells["mu"][2:5] == ["1.0514", "1.0464", "slow_hot"]
    assert cells["bias_margin_vb"][2:5] == ["5.02 mV", "7.47 mV", "slow_cold"]


# Mismatch rows
@pytest.mark.parametrize("pair", [("-0.103", "0.34"), ("0.34", "-0.103")])
def test_sigma_row_shows_both_lines(tmp_path, pair):
    lines = ["imbalance,%s,%s,dB,schematic" % (SIGMA_WHERE, value) for value in pair]
    cells = table(write_run(tmp_path, replaced(GOOD, "imbalance", lines)))["imbalance"]
    assert cells[1] == "-1 to 1 dB"
    assert cells[2] == "-0.05 dB (no mismatch)"
    assert cells[3:5] == ["-0.10 to 0.34 dB", "slow_cold, 3sigma of 3 samples"]
    assert cells[6] == "met"


@pytest.mark.parametrize("lines", [
    ["imbalance,%s,0.34,dB,schematic" % SIGMA_WHERE],
    ["imbalance,slow_cold,-0.1,dB,schematic", "imbalance,slow_cold,0.34,dB,schematic"],
])
def test_sigma_row_without_two_lines_fails(tmp_path, lines):
    folder = write_run(tmp_path, replaced(GOOD, "imbalance", lines))
    with pytest.raises(datasheet.DatasheetError, match="3-sigma row needs two"):
        table(folder)


def test_sigma_row_needs_its_typical_figure(tmp_path):
    folder = write_run(tmp_path, GOOD)
    (folder / "spec" / "sparam" / "typ" / "post.log").write_text("sds21_db = 17.7000\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no imbalance_db"):
        table(folder)


# Rows not measured
def test_absent_row_is_not_measured(tmp_path):
    cells = table(write_run(tmp_path, replaced(GOOD, "nf", [])))
    assert cells["nf"] == ["Noise figure at 5.2 GHz", "at most 5 dB", "", "", "", "extraction", "not measured"]
    assert cells["iip3"][-1] == "not measured"
    assert cells["model_sds21"][-2:] == ["model", "not measured"]
    assert cells["block_sum"][-2:] == ["extraction", "not measured"]


# Source and status
def test_source_of_model_and_transistor_rows(tmp_path):
    cells = table(write_run(tmp_path, GOOD))
    assert cells["iip3"][-2] == "model"
    assert cells["sds21"][-2] == "extraction"
    assert cells["bias_margin_vb"][-2] == "extraction"


def test_transistor_figures_of_the_model_benches(tmp_path):
    cells = table(write_run(tmp_path, GOOD))
    assert cells["iip3_harmonic"][-2] == "extraction"
    assert cells["block_sum"][-2] == "extraction"
    assert cells["model_sds21"][-2] == "model"


def test_unmeasured_rows_are_named(tmp_path):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    template = tmp_path / "template.md"
    template.write_text("{{unmeasured}}\n")
    datasheet.main([str(folder), "--template", str(template), "--output", str(tmp_path / "doc"), "--config", CONFIG])
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[-1] == ("The rows `iip3`, `iip3_harmonic`, `model_sds21` and `block_sum` "
                                     "are not measured in this run.")


def test_source_without_layouts_is_schematic(tmp_path):
    cells = table(write_run(tmp_path, GOOD, inputs={}))
    assert cells["sds21"][-2] == "schematic"
    assert cells["iip3"][-2] == "model"
    partial = table(write_run(tmp_path / "partial", GOOD, inputs={"build/gds/lna.gds": "0"}))
    assert partial["sds21"][-2] == "extraction of lna"


def test_status_is_the_sign_off_verdict(tmp_path):
    cells = table(write_run(tmp_path, GOOD, statuses={"sds21": "fail", "nf_stretch": "missed"}))
    assert cells["sds21"][-1] == "not met"
    assert cells["nf"][-1] == "met"
    assert cells["nf_stretch"][-1] == "not met"


def test_marks_of_project_and_stretch_rows(tmp_path):
    config = datasheet.load_config(CONFIG)
    folder = write_run(tmp_path, GOOD)
    values = datasheet.read_values(folder / "spec" / "values.csv")
    _, body = datasheet.rows_table(config, values, folder, datasheet.read_report(folder))
    labels = [cells[0] for cells in body]
    assert labels == ["sds21", "nf", "imbalance", "mu", "iip3", "nf_stretch (stretch)",
                      "bias_margin_vb (project)", "iip3_harmonic (project, stretch)",
                      "model_sds21 (project)", "block_sum (project)"]


def test_missing_verdict_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "nf"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no item for row nf"):
        table(folder)


# Missing or garbled values
def test_missing_values_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert "datasheet: no values.csv" in str(stop.value)


@pytest.mark.parametrize("bad, message", [
    ("sds21,slow_hot,fifteen,dB,schematic", "not a number"),
    ("sds21,slow_hot,nan,dB,schematic", "not finite"),
    ("sds21,slow_hot,15.1,dB", "garbled record"),
    ("sds21,slow_hot,15.1,mV,schematic", "unit"),
    ("sds21,fast_hot,15.1,dB,schematic", "not one of its corners"),
    ("gain,typ,15.1,dB,schematic", "does not have"),
])
def test_garbled_value_line_fails(tmp_path, bad, message):
    records = [bad if record.startswith("sds21,slow_hot,") else record for record in GOOD]
    if bad.startswith("gain"):
        records = GOOD + [bad]
    folder = write_run(tmp_path, records)
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert message in str(stop.value)
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_garbled_header_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row;where", 1))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)


def test_missing_run_folder_and_report_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        generate(tmp_path / "nothing", tmp_path / "doc")
    assert "no run folder" in str(stop.value)
    folder = write_run(tmp_path, GOOD)
    (folder / "report.json").write_text("{\"name\": \"geobal\"")
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert "garbled" in str(stop.value)


# The run's identity beside its folder, never the time of a file
@pytest.mark.parametrize("identity, message", [
    (None, "no run identity"),
    (IDENTITY.replace("tree clean", "tree dirty"), "neither clean nor changed"),
    (IDENTITY.replace("0123456789abcdef0123456789abcdef01234567", "0123456"), "not a full hash"),
    (IDENTITY.replace("ended 2026-12-20T09:16:30Z\n", ""), "no ended"),
])
def test_bad_run_identity_fails(tmp_path, identity, message):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    if identity is None:
        (tmp_path / "run.run").unlink()
    else:
        (tmp_path / "run.run").write_text(identity)
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert message in str(stop.value)
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_uncommitted_run_is_named_so(tmp_path):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    (tmp_path / "run.run").write_text(IDENTITY.replace("tree clean", "tree changed"))
    text = generate(folder, tmp_path / "doc")
    assert "commit 0123456 with uncommitted changes, 2026-12-20 09:05 to 09:16 UTC" in text


# Curves
def test_balance_curves_keep_sign_and_order():
    s = three_port(s21=polar(0.7 * 10 ** (0.5 / 20), 183), s31=polar(0.7, 0))
    imbalance, error = datasheet.balance_curves(FREQUENCY, s, "test")
    assert imbalance == pytest.approx(np.full(FREQUENCY.size, 0.5), abs=1e-9)
    assert error == pytest.approx(np.full(FREQUENCY.size, 3.0), abs=1e-9)
    swapped = three_port(s21=polar(0.7, 0), s31=polar(0.7 * 10 ** (0.5 / 20), 183))
    imbalance, error = datasheet.balance_curves(FREQUENCY, swapped, "test")
    assert imbalance == pytest.approx(np.full(FREQUENCY.size, -0.5), abs=1e-9)
    assert error == pytest.approx(np.full(FREQUENCY.size, -3.0), abs=1e-9)


def test_sample_band_takes_sample_sigma():
    spread = np.array([[1.0, 10.0], [2.0, 30.0], [3.0, 20.0]])
    mean, low, high, least, most = datasheet.sample_band(spread)
    assert mean == pytest.approx([2.0, 20.0])
    assert low == pytest.approx([-1.0, -10.0])
    assert high == pytest.approx([5.0, 50.0])
    assert least == pytest.approx([1.0, 10.0])
    assert most == pytest.approx([3.0, 30.0])


def test_datasheet_and_curves_are_written(tmp_path):
    print("datasheet test: whole datasheet from a synthetic run")
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    text = generate(folder, tmp_path / "doc")
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by scripts/datasheet.py from tests/cases/datasheet_template.md")
    assert "`signoff run signoff/geobal.toml` of %s, verdict OPEN" % RUN in first
    assert "Edit the template" in first
    assert "From `signoff run signoff/geobal.toml` of %s (verdict OPEN)." % RUN in text
    assert "2026-12-23" not in text
    assert "| slow_cold | ss | 1.08 V | -40 C | wcs |" in text
    assert "| sds21 | dB | 17.70 | 15.10 | 17.20 | 20.10 |" in text
    assert "{{" not in text
    for name in ("sparam", "nf", "balance", "mu", "modes", "step", "standby"):
        path = tmp_path / "doc" / ("datasheet_%s.png" % name)
        width, height = png_size(path)
        assert width <= 600 and height <= 500
        assert path.stat().st_size < 40000


@pytest.mark.parametrize("broken", ["spec/noise/slow_hot/noise.dat", "spec/sparam/slow_cold_sample_2/sparam.dat",
                                    "spec/sparam/fast_cold/sparam.dat", "spec/sparam/typ/sparam_lowgain.dat",
                                    "spec/step/slow_cold/step.dat", "spec/standby/fast_cold/standby.dat"])
def test_missing_data_file_fails(tmp_path, broken):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    (folder / broken).unlink()
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert "missing file" in str(stop.value) and broken in str(stop.value)


def test_garbled_data_file_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    path = folder / "spec" / "sparam" / "slow_hot" / "sparam.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert "line 6" in str(stop.value)


def test_unknown_placeholder_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    template = tmp_path / "template.md"
    template.write_text("{{rows}}\n{{gain_table}}\n")
    with pytest.raises(SystemExit) as stop:
        datasheet.main([str(folder), "--template", str(template), "--output", str(tmp_path / "doc"),
                        "--config", CONFIG])
    assert "unknown placeholder {{gain_table}}" in str(stop.value)


# Number format
@pytest.mark.parametrize("unit, value, text", [
    ("dB", 15.1405, "15.14"), ("dB", 4.1e-8, "4.1e-08"), ("dB", -0.006, "-0.01"), ("dB", 0.0, "0.00"),
    ("", 1.04639, "1.0464"), ("dBm", -8.07, "-8.1"), ("V", 0.9594, "0.959"),
])
def test_small_values_stay_visible(unit, value, text):
    assert datasheet.number({"unit": unit}, value) == text


# Standby tail, the worse gain mode in both orders
@pytest.mark.parametrize("high, low, text", [
    ((28.7, 5.62, 1.9, 0.56, 0.372), (28.6, 5.61, 1.8, 0.55, 0.371), "| typ | 28.700 | 5.620 | 1.900 | 0.560 | 0.372 |"),
    ((28.6, 5.61, 1.8, 0.55, 0.371), (28.7, 5.62, 1.9, 0.56, 0.372), "| typ | 28.700 | 5.620 | 1.900 | 0.560 | 0.372 |"),
    ((28.7, 2.5, 1.8, 1.12, 0.2), (14.0, 5.0, 1.9, 0.55, 0.9), "| typ | 28.700 | 5.000 | 1.900 | 1.120 | 0.900 |"),
])
def test_standby_tail_takes_worse_mode(tmp_path, high, low, text):
    print("datasheet test: standby tail, worse of %s and %s" % (high, low))
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    write_standby_figures(folder, high, low)
    assert text in generate(folder, tmp_path / "doc")


@pytest.mark.parametrize("fault, message", [("missing", "prints no"), ("garbled", "garbled"), ("absent", "prints no")])
def test_standby_tail_bad_log_fails(tmp_path, fault, message):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    log = folder / "spec" / "standby" / "slow_hot" / "post.log"
    if fault == "missing":
        log.unlink()
    elif fault == "garbled":
        log.write_text(log.read_text().replace("wake_us = 0.372", "wake_us = 0.3x"))
    else:
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "lowgain_wake_us" not in line))
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert message in str(stop.value) and "slow_hot" in str(stop.value)


# Low-gain limit, least over the corners in both orders
@pytest.mark.parametrize("levels, text", [
    ([-4.64, -5.2, -4.9, -5.61], "-4.6 dBm at typ and -5.6 dBm at fast_cold"),
    ([-4.64, -5.61, -4.9, -5.2], "-4.6 dBm at typ and -5.6 dBm at slow_hot"),
    ([-5.61, -4.64, -4.9, -5.2], "-5.6 dBm at typ and -5.6 dBm at typ"),
])
def test_lowgain_limit_is_least_corner(tmp_path, levels, text):
    print("datasheet test: low-gain limit, least of %s" % levels)
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    write_limits(folder, levels)
    assert "Low gain holds 1 dB up to %s, the least of the corners." % text in generate(folder, tmp_path / "doc")


# High-gain limit from its own figure, least over the corners in both orders
@pytest.mark.parametrize("high_levels, text", [
    ((-15.5, -14.92, -15.11, -16.88), "-15.5 dBm at typ and -16.9 dBm at fast_cold"),
    ((-16.88, -14.92, -15.11, -15.5), "-16.9 dBm at typ and -16.9 dBm at typ"),
    ((-15.5, -16.88, -15.11, -14.92), "-15.5 dBm at typ and -16.9 dBm at slow_hot"),
])
def test_highgain_limit_is_least_corner(tmp_path, high_levels, text):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    write_limits(folder, [-4.64, -5.2, -4.9, -5.61], high_levels)
    generated = generate(folder, tmp_path / "doc")
    assert "High gain holds 1 dB up to %s, the least of the corners." % text in generated
    assert "Low gain holds 1 dB up to -4.6 dBm at typ and -5.6 dBm at fast_cold" in generated


def test_highgain_limit_missing_fails(tmp_path):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    log = folder / "spec" / "model" / "fast_cold" / "command.log"
    log.write_text(log.read_text().replace("harmonic_limit_dbm", "harmonic_level_dbm"))
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert "prints no harmonic_limit_dbm" in str(stop.value) and "fast_cold" in str(stop.value)


@pytest.mark.parametrize("fault, message", [
    ("missing", "no "), ("twice", "twice"), ("garbled", "garbled"), ("absent", "prints no")])
def test_lowgain_limit_bad_log_fails(tmp_path, fault, message):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    log = folder / "spec" / "model" / "slow_cold" / "command.log"
    if fault == "missing":
        log.unlink()
    elif fault == "twice":
        log.write_text("harmonic_limit_dbm = -15.1\nlowgain_limit_dbm = -4.9\nlowgain_limit_dbm = -5.0\n")
    elif fault == "garbled":
        log.write_text("harmonic_limit_dbm = -15.1\nlowgain_limit_dbm = -4.9x\n")
    else:
        log.write_text("iip3_dbm = -5.1\nharmonic_limit_dbm = -15.1\n")
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert message in str(stop.value) and "slow_cold" in str(stop.value)


# Gain in the package, least over the corners in both orders
@pytest.mark.parametrize("gains, text", [
    ((11.68, 9.17, 10.99, 14.01), "11.7 dB at typ and 9.2 dB at slow_hot"),
    ((11.68, 14.01, 10.99, 9.17), "11.7 dB at typ and 9.2 dB at fast_cold"),
    ((9.17, 11.68, 10.99, 14.01), "9.2 dB at typ and 9.2 dB at typ"),
])
def test_package_gain_is_least_corner(tmp_path, gains, text):
    print("datasheet test: package gain, least of %s" % (gains,))
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    write_package_figures(folder, gains)
    assert "Package gain is %s, the least of the corners." % text in generate(folder, tmp_path / "doc")


@pytest.mark.parametrize("fault, message", [("missing", "prints no"), ("garbled", "garbled"), ("absent", "prints no")])
def test_package_gain_bad_log_fails(tmp_path, fault, message):
    folder = write_run(tmp_path, GOOD)
    write_curves(folder)
    log = folder / "spec" / "package" / "slow_cold" / "post.log"
    if fault == "missing":
        log.unlink()
    elif fault == "garbled":
        log.write_text(log.read_text().replace("sds21_db = 10.99", "sds21_db = 10.9x"))
    else:
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("sds21_db")))
    with pytest.raises(SystemExit) as stop:
        generate(folder, tmp_path / "doc")
    assert message in str(stop.value) and "slow_cold" in str(stop.value)
