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
    (SOURCE / 100, 0.000434),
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
    (np.array([5.2e9]), np.array([0.0]), "zero noise density"),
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


# The gain step that the two runs imply
def test_gain_step_from_the_densities(run, tmp_path):
    write_noise(tmp_path, SOURCE, gain=8.0, lowgain_gain=2.0)
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    assert figures["gain_db"] == pytest.approx(18.0618, abs=1e-3)
    assert figures["lowgain_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["gain_step_db"] == pytest.approx(12.0412, abs=1e-3)


# A low-gain run that never switched, or runs in the wrong order
@pytest.mark.parametrize("gain, lowgain_gain", [
    (10.0, 10.0),
    (2.5, 10.0),
    (10.0, 10.0 / 10 ** (5.9 / 20)),
])
def test_low_gain_run_that_did_not_switch_fails(run, tmp_path, gain, lowgain_gain):
    write_noise(tmp_path, SOURCE, gain=gain, lowgain_gain=lowgain_gain)
    status, figures, errors = run(noise, tmp_path)
    assert status != 0 and figures == {}
    assert "did not switch" in error_line(errors)


def test_identical_files_fail(run, tmp_path):
    write_noise(tmp_path, SOURCE)
    (tmp_path / "noise_lowgain.dat").write_text((tmp_path / "noise.dat").read_text())
    status, figures, errors = run(noise, tmp_path)
    assert status != 0 and figures == {}
    assert "falls by 0.000 dB" in error_line(errors)


def test_step_just_above_six_db_passes(run, tmp_path):
    write_noise(tmp_path, SOURCE, gain=10.0, lowgain_gain=10.0 / 10 ** (6.1 / 20))
    status, figures, errors = run(noise, tmp_path)
    assert status == 0, errors
    assert figures["gain_step_db"] == pytest.approx(6.1, abs=1e-6)
