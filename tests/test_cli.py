# Command line and failures of every script

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, error_line, parse_figures
from measure import harmonic, noise, sparam, tone
from wrdata import OMEGA, WINDOW, three_port, write_noise, write_sparam, write_tran

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FILES = {sparam: ["sparam.dat", "sparam_lowgain.dat"], noise: ["noise.dat", "noise_lowgain.dat"],
         tone: ["tran.dat"],
         harmonic: ["harmonic_%d.dat" % level for level in range(1, harmonic.HIGH_LEVELS + 1)]}
FIGURES = {
    sparam: {"sds21_db", "s11_max_db", "imbalance_db", "phase_error_deg", "mu_min", "scs21_max_db",
             "mu_low", "s11_min_ghz"}
    | {"lowgain_" + name for name in ("sds21_db", "s11_max_db", "imbalance_db", "phase_error_deg",
                                      "mu_min", "scs21_max_db", "mu_low", "s11_min_ghz")}
    | {"gain_step_db", "s11_min_shift_ghz"},
    noise: {"nf_db", "lowgain_nf_db", "gain_db", "lowgain_gain_db", "gain_step_db"},
    tone: {"gain_db", "vd_peak_v", "emf_peak_v"},
    harmonic: {"gain0_db", "cubic_mag_per_v2", "cubic_angle_deg", "iip3_dbm", "iip3_compression_dbm",
               "compression_db", "hd2_dbc", "hd3_dbc", "cubic_spread_db", "limit_dbm"}
    | {"gain_db_%d" % level for level in range(1, 6)} | {"phase_deg_%d" % level for level in range(1, 6)},
}


def write_good(module, directory):
    """Valid inputs for one script."""
    if module is sparam:
        write_sparam(directory, three_port(s21=2.0, s31=-2.0, s11=0.2, s12=0.01, s13=-0.01))
    elif module is noise:
        write_noise(directory, 5e-10)
    else:
        for level, name in enumerate(FILES[module], start=1):
            amplitude = 2e-3 * level
            emf = amplitude * np.cos(OMEGA * WINDOW)
            x = 3 * emf
            vd = x - 50 * x ** 3
            write_tran(directory / name, emf, vd / 2, -vd / 2)


def command(module, directory=None, environment_dir=None, extra=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if environment_dir is not None:
        environment["SIGNOFF_DIR"] = str(environment_dir)
    arguments = [sys.executable, "-m", module.__name__] + list(extra)
    if directory is not None:
        arguments += ["--dir", str(directory)]
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


# Missing, empty and garbled inputs, with the bad file last so that earlier files are read
@pytest.mark.parametrize("module", list(FILES), ids=lambda module: module.__name__)
@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_bad_input_fails(run, tmp_path, module, fault):
    write_good(module, tmp_path)
    target = tmp_path / FILES[module][-1]
    if fault == "missing":
        target.unlink()
    else:
        shutil.copy(os.path.join(CASES, fault + ".dat"), target)
    status, figures, errors = run(module, tmp_path)
    assert status != 0 and figures == {}
    message = error_line(errors)
    assert target.name in message
    assert {"missing": "missing file", "empty": "empty file", "garbled": "columns"}[fault] in message


def test_missing_run_folder_fails(run, tmp_path):
    status, figures, errors = run(noise, tmp_path / "absent")
    assert status != 0 and figures == {}
    assert "does not exist" in error_line(errors)


# Real command lines
@pytest.mark.parametrize("module", list(FILES), ids=lambda module: module.__name__)
def test_command_prints_figures(tmp_path, module):
    write_good(module, tmp_path)
    result = command(module, environment_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == FIGURES[module]
    assert result.stderr and "=" not in result.stderr


def test_dir_option_overrides_environment(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    write_good(noise, good)
    result = command(noise, directory=good, environment_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_db"] > 0

    result = command(noise, directory=tmp_path, environment_dir=good)
    assert result.returncode != 0 and result.stdout == ""
    assert "missing file" in error_line(result.stderr)


@pytest.mark.parametrize("extra", [[], ["--verbose"]])
def test_command_line_errors(extra):
    result = command(noise, extra=extra)
    assert result.returncode != 0 and result.stdout == ""
    assert error_line(result.stderr)


def test_command_reports_missing_file(tmp_path):
    result = command(sparam, environment_dir=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "sparam.dat" in error_line(result.stderr)


# Either mode's file missing stops the script, the high-gain one too
@pytest.mark.parametrize("module, name", [(sparam, "sparam.dat"), (sparam, "sparam_lowgain.dat"),
                                          (noise, "noise.dat"), (noise, "noise_lowgain.dat")])
def test_either_mode_missing_fails(run, tmp_path, module, name):
    write_good(module, tmp_path)
    (tmp_path / name).unlink()
    status, figures, errors = run(module, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors) and name in error_line(errors)
