# Noise figure

import numpy as np
import pytest

from conftest import error_line
from measure import noise
from wrdata import write_noise

SOURCE = np.sqrt(4 * 1.380649e-23 * 290 * 50)


def noise_figure(run, tmp_path, inoise, frequency=np.array([5.2e9])):
    write_noise(tmp_path, inoise, frequency)
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    return figures["nf_db"]


@pytest.mark.parametrize("inoise, expected", [
    (SOURCE, 3.0103),
    (0.0, 0.0),
    (2 * SOURCE, 6.9897),
    (SOURCE / 2, 0.9691),
])
def test_known_noise_figures(run, tmp_path, inoise, expected):
    assert noise_figure(run, tmp_path, inoise) == pytest.approx(expected, abs=1e-3)


def test_picks_5p2_ghz_from_a_sweep(run, tmp_path):
    frequency = np.array([5.1e9, 5.2e9, 5.3e9])
    inoise = np.array([4 * SOURCE, SOURCE, 3 * SOURCE])
    assert noise_figure(run, tmp_path, inoise, frequency) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("frequency, inoise, message", [
    (np.array([5.1e9, 5.3e9]), np.array([SOURCE, SOURCE]), "no point at 5.2 GHz"),
    (np.array([5.2e9]), np.array([-SOURCE]), "negative"),
])
def test_bad_noise_fails(run, tmp_path, frequency, inoise, message):
    write_noise(tmp_path, inoise, frequency)
    status, figures, errors = run(noise, tmp_path)
    assert status != 0 and figures == {}
    assert message in error_line(errors)


# Each mode's noise figure from its own run, in both orders
def test_lowgain_noise_figure_from_its_own_run(run, tmp_path):
    write_noise(tmp_path, SOURCE, lowgain=2 * SOURCE)
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["lowgain_nf_db"] == pytest.approx(6.9897, abs=1e-3)

    write_noise(tmp_path, 2 * SOURCE, lowgain=SOURCE)
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    assert figures["nf_db"] == pytest.approx(6.9897, abs=1e-3)
    assert figures["lowgain_nf_db"] == pytest.approx(3.0103, abs=1e-3)
