# wrdata reader

import os
import shutil

import numpy as np
import pytest

from conftest import error_line
from measure import MeasureError, noise
from measure.ngdata import read
from wrdata import write

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NOISE_VECTORS = ["inoise_spectrum", "onoise_spectrum"]


def case(name):
    return os.path.join(CASES, name)


def test_reads_real_vectors():
    frequency, (inoise, onoise) = read(case("good_noise.dat"), NOISE_VECTORS)
    np.testing.assert_array_equal(frequency, [5.1e9, 5.2e9, 5.3e9])
    np.testing.assert_array_equal(inoise, [3.2e-10, 3.1e-10, 3.3e-10])
    np.testing.assert_array_equal(onoise, [1.1e-8, 1.05e-8, 1.02e-8])


def test_reads_complex_vectors(tmp_path):
    scale = np.array([1e9, 2e9])
    first = np.array([0.5 - 0.25j, -1e-3 + 2j])
    second = np.array([3.0, 1j])
    write(tmp_path / "pair.dat", scale, [first, second])
    frequency, values = read(str(tmp_path / "pair.dat"), ["a", "b"], complex_values=True)
    np.testing.assert_array_equal(frequency, scale)
    np.testing.assert_allclose(values[0], first, rtol=1e-10)
    np.testing.assert_allclose(values[1], second, rtol=1e-10)


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty file"),
    ("blank.dat", "empty file"),
    ("truncated_row.dat", "line 3: 3 columns, expected 4"),
    ("word_in_number.dat", "line 2 column 2: 'ERROR' is not a number"),
    ("nan_value.dat", "line 2 column 2: value nan is not finite"),
    ("scale_mismatch.dat", "line 2: scale of onoise_spectrum"),
    ("scale_backwards.dat", "line 3: scale does not increase"),
    ("header_line.dat", "line 1 column 1: 'frequency' is not a number"),
    ("garbled.dat", "line 1: 5 columns, expected 4"),
    ("missing.dat", "missing file"),
])
def test_bad_case_fails(name, message):
    with pytest.raises(MeasureError) as caught:
        read(case(name), NOISE_VECTORS)
    assert message in str(caught.value)
    assert name in str(caught.value)


def test_complex_file_read_as_real_fails():
    with pytest.raises(MeasureError, match="4 columns, expected 27"):
        read(case("good_noise.dat"), ["v%d" % index for index in range(9)], complex_values=True)


@pytest.mark.parametrize("name", ["truncated_row.dat", "word_in_number.dat", "nan_value.dat",
                                  "scale_mismatch.dat", "scale_backwards.dat", "header_line.dat"])
def test_bad_case_stops_noise_script(run, tmp_path, name):
    shutil.copy(case(name), tmp_path / "noise.dat")
    status, figures, errors = run(noise, tmp_path)
    assert status != 0 and figures == {}
    assert "noise.dat line" in error_line(errors)


def test_good_case_through_noise_script(run, tmp_path):
    shutil.copy(case("good_noise.dat"), tmp_path / "noise.dat")
    shutil.copy(case("good_noise_lowgain.dat"), tmp_path / "noise_lowgain.dat")
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    source = 4 * 1.380649e-23 * 290 * 50
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + 3.1e-10 ** 2 / source), abs=1e-4)
    assert figures["lowgain_nf_db"] == pytest.approx(10 * np.log10(1 + 9.6e-10 ** 2 / source), abs=1e-4)
    step = 20 * np.log10(1.05e-8 / 3.1e-10) - 20 * np.log10(8.1e-9 / 9.6e-10)
    assert figures["gain_step_db"] == pytest.approx(step, abs=1e-4)


def test_same_case_in_both_modes_stops_noise_script(run, tmp_path):
    shutil.copy(case("good_noise.dat"), tmp_path / "noise.dat")
    shutil.copy(case("good_noise.dat"), tmp_path / "noise_lowgain.dat")
    status, figures, errors = run(noise, tmp_path)
    assert status != 0 and figures == {}
    assert "did not switch" in error_line(errors)
