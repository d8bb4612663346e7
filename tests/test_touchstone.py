# Touchstone files of a sign-off run

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import touchstone  # noqa: E402
from wrdata import FREQUENCY, three_port, write_sparam  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROOT2 = np.sqrt(2.0)
NAMES = ["geobal_typ_highgain.s3p", "geobal_typ_lowgain.s3p",
         "geobal_slow_hot_highgain.s3p", "geobal_slow_hot_lowgain.s3p"]


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def matrix(outp, outm, s11, s22, s33):
    # Give every entry its own value, so that swapping two ports changes the matrix
    return three_port(s21=outp, s31=outm, s11=s11, s12=0.01, s13=0.02j, s22=s22, s23=0.03, s32=-0.04j, s33=s33)


# Each corner: (outp, outm, s11) in high gain and then in low gain, with unequal figures
MAGNITUDES = {
    "typ": ((2.0, 1.8, 0.1), (0.5, 0.45, 0.2)),
    "slow_hot": ((1.5, 1.4, 0.15), (0.6, 0.56, 0.25)),
}
PHASES = {"typ": 30, "slow_hot": -60}


def networks(corner):
    result = []
    for outp, outm, s11 in MAGNITUDES[corner]:
        phase = PHASES[corner]
        result.append(matrix(polar(outp, phase), polar(outm, phase + 180), s11, 0.3, polar(0.35, 20)))
    return result


def expected(corner):
    """The judged figures by hand: Sds21 is (|S21| + |S31|) / sqrt 2 for outputs in antiphase."""
    (high_p, high_m, high_s11), (low_p, low_m, low_s11) = MAGNITUDES[corner]
    sds21 = 20 * np.log10((high_p + high_m) / ROOT2)
    low = 20 * np.log10((low_p + low_m) / ROOT2)
    return {"sds21": sds21, "s11": 20 * np.log10(high_s11), "gain_step": sds21 - low,
            "s11_lowgain": 20 * np.log10(low_s11)}


def write_values(folder, corners=("typ", "slow_hot"), offsets=None, drop=()):
    offsets = offsets or {}
    lines = ["row,where,value,unit,netlist"]
    for row in ["sds21", "s11", "mu", "gain_step", "s11_lowgain"]:
        for corner in corners:
            if (row, corner) in drop:
                continue
            value = expected(corner).get(row, 1.05) + offsets.get((row, corner), 0.0)
            lines.append("%s,%s,%.4f,%s,extracted cores" % (row, corner, value, "" if row == "mu" else "dB"))
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(tmp_path, **values):
    folder = tmp_path / "run"
    for corner in MAGNITUDES:
        directory = folder / "spec" / "sparam" / corner
        directory.mkdir(parents=True)
        high, low = networks(corner)
        write_sparam(directory, high, lowgain=low)
    write_values(folder, **values)
    return folder


def convert(capsys, folder, output):
    status = touchstone.main([str(folder), str(output)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def refused(capsys, folder, output, *words):
    status, out, errors = convert(capsys, folder, output)
    assert status == 1
    assert out == ""
    last = errors.splitlines()[-1]
    assert last.startswith("touchstone: ")
    for word in words:
        assert word in last, last
    assert not list(Path(output).glob("*.s3p"))
    return last


# Known S-parameters in the order rfin, outp, outm
def test_files_hold_the_run(tmp_path, capsys):
    folder = write_run(tmp_path)
    status, out, errors = convert(capsys, folder, tmp_path / "out")
    assert status == 0, errors
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(NAMES)
    assert len(out.splitlines()) == 4

    for corner in MAGNITUDES:
        for mode, s in zip(["highgain", "lowgain"], networks(corner)):
            network = skrf.Network(str(tmp_path / "out" / ("geobal_%s_%s.s3p" % (corner, mode))))
            assert network.port_names == ["rfin", "outp", "outm"]
            np.testing.assert_allclose(network.z0, 50.0)
            np.testing.assert_allclose(network.f, FREQUENCY, rtol=1e-12)
            np.testing.assert_allclose(network.s, s, rtol=1e-9, atol=1e-12)


def test_file_rows_are_in_touchstone_order(tmp_path, capsys):
    folder = write_run(tmp_path)
    assert convert(capsys, folder, tmp_path / "out")[0] == 0

    # Read the first frequency by hand: S11 S12 S13, then S21 S22 S23, then S31 S32 S33
    text = (tmp_path / "out" / "geobal_slow_hot_highgain.s3p").read_text()
    numbers = []
    for line in text.splitlines():
        if not line.startswith(("!", "#")):
            numbers += [float(token) for token in line.split()]
    first = np.array(numbers[:19])
    assert "# GHz S RI R 50" in text
    assert first[0] == pytest.approx(0.1)
    s = networks("slow_hot")[0][0]
    np.testing.assert_allclose(first[1::2] + 1j * first[2::2], s.flatten(), rtol=1e-9, atol=1e-12)
    assert first[7] + 1j * first[8] == pytest.approx(polar(1.5, -60))
    assert first[13] + 1j * first[14] == pytest.approx(polar(1.4, 120))


def test_comment_names_corner_mode_and_netlist(tmp_path, capsys):
    folder = write_run(tmp_path)
    assert convert(capsys, folder, tmp_path / "out")[0] == 0
    for corner in MAGNITUDES:
        for mode, words in [("highgain", "high gain"), ("lowgain", "low gain")]:
            comments = skrf.Network(str(tmp_path / "out" / ("geobal_%s_%s.s3p" % (corner, mode)))).comments
            first = comments.splitlines()[0]
            for word in ["corner %s," % corner, words, "1 rfin 2 outp 3 outm", "50 ohm",
                         "netlist extracted cores", "scripts/touchstone.py", str(folder)]:
                assert word in first


def test_read_back_figures_are_printed(tmp_path, capsys):
    folder = write_run(tmp_path)
    status, out, errors = convert(capsys, folder, tmp_path / "out")
    assert status == 0, errors
    lines = {line.split(":")[0].rsplit("/", 1)[-1]: line for line in out.splitlines()}
    typ = expected("typ")
    assert "Sds21 %.4f dB, S11 %.4f dB" % (typ["sds21"], typ["s11"]) in lines["geobal_typ_highgain.s3p"]
    hot = expected("slow_hot")
    assert "gain step %.4f dB, S11 %.4f dB" % (hot["gain_step"], hot["s11_lowgain"]) in lines[
        "geobal_slow_hot_lowgain.s3p"]
    assert hot["gain_step"] == pytest.approx(20 * np.log10(2.5))


# A writer that swaps outp and outm is caught by the read-back
def test_swapped_outputs_fail(tmp_path, capsys, monkeypatch):
    folder = write_run(tmp_path)
    build = touchstone.network
    monkeypatch.setattr(touchstone, "network",
                        lambda frequency, s, comment: build(frequency, s[:, [0, 2, 1]][:, :, [0, 2, 1]], comment))
    refused(capsys, folder, tmp_path / "out", "geobal_typ_highgain.s3p", "the run has")


# Figures of the run that the files do not reproduce
@pytest.mark.parametrize("row", ["sds21", "s11", "gain_step", "s11_lowgain"])
@pytest.mark.parametrize("corner", ["typ", "slow_hot"])
def test_figure_off_by_half_a_decibel_fails(tmp_path, capsys, row, corner):
    folder = write_run(tmp_path, offsets={(row, corner): 0.5})
    refused(capsys, folder, tmp_path / "out", "%s = " % row, "at %s" % corner)


@pytest.mark.parametrize("offset", [-0.5, -0.002, 0.002])
def test_sds21_off_fails(tmp_path, capsys, offset):
    folder = write_run(tmp_path, offsets={("sds21", "slow_hot"): offset})
    refused(capsys, folder, tmp_path / "out", "sds21 = ", "slow_hot")


def test_rounded_values_pass(tmp_path, capsys):
    folder = write_run(tmp_path)
    text = (folder / "spec" / "values.csv").read_text()
    rounded = text.replace("%.4f" % expected("typ")["sds21"], "%.2f" % expected("typ")["sds21"])
    assert rounded != text
    (folder / "spec" / "values.csv").write_text(rounded)
    assert convert(capsys, folder, tmp_path / "out")[0] == 0


# Missing and garbled inputs
def test_missing_corner_folder_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    shutil.rmtree(folder / "spec" / "sparam" / "slow_hot")
    refused(capsys, folder, tmp_path / "out", "corner slow_hot")


def test_corner_of_values_without_a_run_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        for row in ["sds21", "s11", "gain_step", "s11_lowgain"]:
            handle.write("%s,fast_cold,%.4f,dB,extracted cores\n" % (row, expected("typ")[row]))
    refused(capsys, folder, tmp_path / "out", "corner fast_cold")


@pytest.mark.parametrize("name, words", [("sparam_lowgain.dat", "low gain"), ("sparam.dat", "high gain")])
def test_missing_mode_fails(tmp_path, capsys, name, words):
    folder = write_run(tmp_path)
    (folder / "spec" / "sparam" / "slow_hot" / name).unlink()
    refused(capsys, folder, tmp_path / "out", "corner slow_hot has no %s file" % words)


@pytest.mark.parametrize("name", ["sparam.dat", "sparam_lowgain.dat"])
def test_garbled_file_fails(tmp_path, capsys, name):
    folder = write_run(tmp_path)
    shutil.copy(CASES / "garbled.dat", folder / "spec" / "sparam" / "typ" / name)
    refused(capsys, folder, tmp_path / "out", str(folder / "spec" / "sparam" / "typ" / name), "line 1")


def test_mismatch_samples_are_ignored(tmp_path, capsys):
    folder = write_run(tmp_path)
    sample = folder / "spec" / "sparam" / "typ_sample_1"
    sample.mkdir()
    shutil.copy(CASES / "garbled.dat", sample / "sparam.dat")
    assert convert(capsys, folder, tmp_path / "out")[0] == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(NAMES)


@pytest.mark.parametrize("drop, words", [
    ({("gain_step", "slow_hot")}, "no gain_step row at slow_hot"),
    ({("s11_lowgain", "typ")}, "no s11_lowgain row at typ"),
    ({("sds21", "typ"), ("sds21", "slow_hot")}, "no sds21 row"),
])
def test_missing_row_fails(tmp_path, capsys, drop, words):
    folder = write_run(tmp_path, drop=drop)
    refused(capsys, folder, tmp_path / "out", words)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text.replace(",extracted cores\n", "\n", 1), "garbled record"),
    (lambda text: text.replace("1.0500", "1.05.00", 1), "not a number"),
    (lambda text: text + text.splitlines()[1] + "\n", "given twice"),
])
def test_garbled_values_fail(tmp_path, capsys, edit, words):
    folder = write_run(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(edit(path.read_text()))
    refused(capsys, folder, tmp_path / "out", words)


# Two lines of a 3-sigma row at one place, as a sign-off run writes them
def test_three_sigma_rows_pass(tmp_path, capsys):
    folder = write_run(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("imbalance,\"slow_cold, 3sigma of 40 samples\",-0.1197,dB,configured\n")
        handle.write("imbalance,\"slow_cold, 3sigma of 40 samples\",0.3549,dB,configured\n")
    assert convert(capsys, folder, tmp_path / "out")[0] == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(NAMES)


def test_missing_values_or_run_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    refused(capsys, folder, tmp_path / "out", "no values.csv")
    refused(capsys, tmp_path / "nothing", tmp_path / "out", "no run folder")


# Output folder of an earlier run
def test_earlier_files_are_replaced(tmp_path, capsys):
    folder = write_run(tmp_path)
    output = tmp_path / "out"
    output.mkdir()
    (output / "geobal_fast_cold_highgain.s3p").write_text("old\n")
    (output / "geobal_typ_highgain.s3p").write_text("old\n")
    (output / "notes.txt").write_text("kept\n")
    assert convert(capsys, folder, output)[0] == 0
    assert sorted(path.name for path in output.iterdir()) == sorted(NAMES + ["notes.txt"])
    assert skrf.Network(str(output / "geobal_typ_highgain.s3p")).nports == 3


def test_failed_check_keeps_earlier_files(tmp_path, capsys):
    folder = write_run(tmp_path, offsets={("s11", "typ"): 0.5})
    output = tmp_path / "out"
    output.mkdir()
    (output / "geobal_typ_highgain.s3p").write_text("old\n")
    status, _, _ = convert(capsys, folder, output)
    assert status == 1
    assert sorted(path.name for path in output.iterdir()) == ["geobal_typ_highgain.s3p"]


# Command line
def test_command_line_exit_status(tmp_path):
    folder = write_run(tmp_path)
    script = str(ROOT / "scripts" / "touchstone.py")
    result = subprocess.run([sys.executable, script, str(folder), str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 4

    shutil.rmtree(folder / "spec" / "sparam" / "typ")
    result = subprocess.run([sys.executable, script, str(folder), str(tmp_path / "again")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "corner typ" in result.stderr.splitlines()[-1]
