# Transient tone gain

import numpy as np
import pytest

from conftest import error_line
from measure import sparam, tone
from wrdata import FREQUENCY, OMEGA, WINDOW, three_port, write_sparam, write_tran


def tran_figures(run, tmp_path, emf, outp, outm, time=WINDOW):
    write_tran(tmp_path / "tran.dat", emf, outp, outm, time)
    status, figures, errors = run(tone, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    return figures


def balanced(time, emf_amplitude, vd_amplitude, emf_phase, vd_phase):
    emf = emf_amplitude * np.cos(OMEGA * time + np.radians(emf_phase))
    half = 0.5 * vd_amplitude * np.cos(OMEGA * time + np.radians(vd_phase))
    return emf, half, -half


# Known amplitude and phase
@pytest.mark.parametrize("emf_phase, vd_phase", [(0, 0), (30, -120), (-90, 175)])
def test_known_gain(run, tmp_path, emf_phase, vd_phase):
    figures = tran_figures(run, tmp_path, *balanced(WINDOW, 6.32e-3, 0.1, emf_phase, vd_phase))
    expected = 20 * np.log10(np.sqrt(2) * 0.1 / 6.32e-3)
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_db"] == pytest.approx(26.995, abs=0.01)
    assert figures["vd_peak_v"] == pytest.approx(0.1, rel=1e-5)
    assert figures["emf_peak_v"] == pytest.approx(6.32e-3, rel=1e-5)


def test_double_output_reads_6_db_more(run, tmp_path):
    single = tran_figures(run, tmp_path, *balanced(WINDOW, 6.32e-3, 0.1, 10, 40))
    double = tran_figures(run, tmp_path, *balanced(WINDOW, 6.32e-3, 0.2, 10, 40))
    assert double["gain_db"] - single["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_offsets_and_harmonics_are_ignored(run, tmp_path):
    emf, outp, outm = balanced(WINDOW, 6.32e-3, 0.1, 0, 60)
    outp = outp + 0.6 + 0.01 * np.cos(2 * OMEGA * WINDOW) + 0.02 * np.sin(3 * OMEGA * WINDOW)
    outm = outm + 0.6 + 0.03 * np.cos(OMEGA * WINDOW / 13)
    figures = tran_figures(run, tmp_path, emf, outp, outm)

    # The slow 1/13 tone on outm is a whole number of cycles too, so it drops out
    assert figures["gain_db"] == pytest.approx(26.995, abs=0.01)


# Agreement with Sds21 of the same linear network
@pytest.mark.parametrize("s21, s31", [(0.5, -0.5), (2.0 * np.exp(1j), -1.7 * np.exp(1.2j)), (1.5j, 0.3)])
def test_equals_sds21(run, tmp_path, s21, s31):
    write_sparam(tmp_path, three_port(s21=s21, s31=s31))
    status, figures, errors = run(sparam, tmp_path)
    assert status == 0, errors

    # A matched source delivers E/2 as the incident wave, so v2 = S21 E/2 into a matched load
    emf = 6.32e-3 * np.exp(0.4j)
    wave = np.exp(1j * OMEGA * WINDOW)
    outp = np.real(s21 * emf / 2 * wave)
    outm = np.real(s31 * emf / 2 * wave)
    gain = tran_figures(run, tmp_path, np.real(emf * wave), outp, outm)["gain_db"]
    assert gain == pytest.approx(figures["sds21_db"], abs=0.01)

    # The naive vd over the port voltage would read 3 dB high
    naive = 20 * np.log10(abs(s21 - s31))
    assert abs(gain - naive) == pytest.approx(3.0103, abs=0.01)


# Windows that cannot be measured
@pytest.mark.parametrize("time, message", [
    (WINDOW[:2451], "not a whole number"),
    (WINDOW[:2401], "not a whole number"),
    (2.0e-9 + np.arange(501) / (100 * 5.2e9), "need at least 10"),
    (2.0e-9 + 12.5e-12 * np.arange(201), "samples per period"),
    (np.concatenate([WINDOW[:1000], WINDOW[1000:] + 0.4e-12]), "not uniform"),
])
def test_bad_window_fails(run, tmp_path, time, message):
    write_tran(tmp_path / "tran.dat", *balanced(time, 6.32e-3, 0.1, 0, 0), time=time)
    status, figures, errors = run(tone, tmp_path)
    assert status != 0 and figures == {}
    assert message in error_line(errors)


def test_missing_tone_fails(run, tmp_path):
    write_tran(tmp_path / "tran.dat", np.zeros(WINDOW.size), *balanced(WINDOW, 0, 0.1, 0, 0)[1:])
    status, figures, errors = run(tone, tmp_path)
    assert status != 0 and figures == {}
    assert "v(emf)" in error_line(errors)


def test_zero_output_reads_floor(run, tmp_path):
    figures = tran_figures(run, tmp_path, *balanced(WINDOW, 6.32e-3, 0.0, 0, 0))
    assert figures["gain_db"] == pytest.approx(-300.0)
