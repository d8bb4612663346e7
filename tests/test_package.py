# Package stability figures

import os
import shutil

import numpy as np
import pytest

from measure import package
from conftest import error_line
from wrdata import FREQUENCY, SPARAM_ORDER, from_mixed, write

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_package(directory, s, lowgain=None, frequency=FREQUENCY):
    """Write the high-gain run, and the low-gain run (a copy of it unless given)."""
    for name, matrix in (("package.dat", s), ("package_lowgain.dat", s if lowgain is None else lowgain)):
        vectors = [matrix[:, row, column] + 0j for row, column in SPARAM_ORDER]
        write(os.path.join(directory, name), frequency, vectors)


def measure(run, directory, s, lowgain=None):
    write_package(directory, s, lowgain)
    status, figures, errors = run(package, directory)
    assert status == 0, errors
    return figures


def peaked(base, peak, index):
    values = np.full(FREQUENCY.size, base, dtype=complex)
    values[index] = peak
    return values


def stable(sdd22=0.5, s11=0.2):
    return from_mixed(s11=s11, sds21=3.0, ssd12=0.0, sdd22=sdd22)


# Known answers: a unilateral two-port has mu = 1/abs(Sdd22)
@pytest.mark.parametrize("sdd22, expected", [(0.5, 2.0), (0.8, 1.25), (1.25, 0.8)])
def test_mu_of_unilateral_two_port(run, tmp_path, sdd22, expected):
    figures = measure(run, tmp_path, stable(sdd22=sdd22))
    assert figures["mu_min"] == pytest.approx(expected, rel=1e-6)
    assert figures["mu_worst"] == pytest.approx(expected, rel=1e-6)


def test_mu_with_feedback(run, tmp_path):
    s = from_mixed(s11=0.5, sds21=2.0, ssd12=0.3, sdd22=0.5)
    expected = 0.75 / (abs(0.5 - 0.5 * (0.25 - 0.6)) + 0.6)
    assert measure(run, tmp_path, s)["mu_min"] == pytest.approx(expected, rel=1e-6)


# The largest reflection of each port, and where it lies
@pytest.mark.parametrize("port", [0, 1, 2])
@pytest.mark.parametrize("index", [0, 17, 398])
def test_reflection_of_each_port(run, tmp_path, port, index):
    s = stable()
    s[:, port, port] = peaked(s[0, port, port], 1.2, index)
    figures = measure(run, tmp_path, s)
    assert figures["reflection_max"] == pytest.approx(1.2, abs=1e-9)
    assert figures["reflection_ghz"] == pytest.approx(FREQUENCY[index] / 1e9, abs=1e-9)
    assert figures["reflection_worst"] == pytest.approx(1.2, abs=1e-9)


def test_reflection_is_a_magnitude(run, tmp_path):
    s = stable(s11=-0.9j)
    assert measure(run, tmp_path, s)["reflection_max"] == pytest.approx(0.9, abs=1e-9)


def test_transmission_is_not_a_reflection(run, tmp_path):
    s = stable()
    figures = measure(run, tmp_path, s)
    assert abs(s[0, 1, 0]) > 2
    assert figures["reflection_max"] == pytest.approx(0.25, abs=1e-9)


# The worse mode in both orders
@pytest.mark.parametrize("high, low", [(0.9, 0.7), (0.7, 0.9)])
def test_worst_reflection_of_both_modes(run, tmp_path, high, low):
    figures = measure(run, tmp_path, stable(s11=high), lowgain=stable(s11=low))
    assert figures["reflection_max"] == pytest.approx(high, abs=1e-9)
    assert figures["lowgain_reflection_max"] == pytest.approx(low, abs=1e-9)
    assert figures["reflection_worst"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("high, low", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_mu_of_both_modes(run, tmp_path, high, low):
    figures = measure(run, tmp_path, stable(sdd22=high), lowgain=stable(sdd22=low))
    assert figures["mu_min"] == pytest.approx(1 / high, rel=1e-6)
    assert figures["lowgain_mu_min"] == pytest.approx(1 / low, rel=1e-6)
    assert figures["mu_worst"] == pytest.approx(1.25, rel=1e-6)


# Gain and match, printed only
def test_gain_and_match(run, tmp_path):
    figures = measure(run, tmp_path, stable(s11=0.1), lowgain=from_mixed(s11=0.3, sds21=0.75, ssd12=0.0,
                                                                         sdd22=0.5))
    assert figures["sds21_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)
    assert figures["lowgain_sds21_db"] == pytest.approx(20 * np.log10(0.75), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["lowgain_s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


# Missing, garbled and short inputs
@pytest.mark.parametrize("name", ["package.dat", "package_lowgain.dat"])
def test_missing_mode_fails(run, tmp_path, name):
    write_package(tmp_path, stable())
    os.remove(os.path.join(tmp_path, name))
    status, figures, errors = run(package, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors) and name in error_line(errors)


@pytest.mark.parametrize("case", ["garbled.dat", "empty.dat", "nan_value.dat"])
def test_garbled_input_fails(run, tmp_path, case):
    write_package(tmp_path, stable())
    shutil.copy(os.path.join(CASES, case), os.path.join(tmp_path, "package_lowgain.dat"))
    status, figures, errors = run(package, tmp_path)
    assert status != 0 and figures == {}
    error_line(errors)


@pytest.mark.parametrize("keep, missing", [
    (lambda f: f < 19.9e9, "20 GHz"),
    (lambda f: f > 0.12e9, "0.1 GHz"),
    (lambda f: np.abs(f - 5.2e9) > 1e6, "5.2 GHz"),
])
def test_incomplete_sweep_fails(run, tmp_path, keep, missing):
    mask = keep(FREQUENCY)
    s = stable()[mask]
    write_package(tmp_path, s, frequency=FREQUENCY[mask])
    status, figures, errors = run(package, tmp_path)
    assert status != 0 and figures == {}
    assert missing in error_line(errors)
