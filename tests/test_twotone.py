# Two-tone intercept

import numpy as np
import pytest

from conftest import error_line
from measure import twotone
from wrdata import write_tran

WINDOW = 100e-9 + 2e-12 * np.arange(25001)
LOWER = 2 * np.pi * twotone.LOWER
UPPER = 2 * np.pi * twotone.UPPER


def source(amplitude, time=WINDOW):
    return amplitude * (np.cos(LOWER * time + 0.2) + np.cos(UPPER * time - 1.1))


def cubic(a1, a3):
    return lambda emf: a1 * emf + a3 * emf ** 3


def figures_of(run, tmp_path, amplitude, response, time=WINDOW, extra=0.0):
    emf = source(amplitude, time)
    vd = response(emf) + extra
    write_tran(tmp_path / "twotone.dat", emf, 0.6 + vd / 2, 0.6 - vd / 2, time)
    status, figures, errors = run(twotone, tmp_path)
    return status, figures, errors


def exact_iip3_dbm(a1, a3):
    """Small-signal intercept of a1 e + a3 e^3 per tone, as available power."""
    amplitude_squared = 4.0 / 3.0 * abs(a1 / a3)
    return 10 * np.log10(amplitude_squared / 400 / 1e-3)


# Known cubic, far below the intercept
@pytest.mark.parametrize("a3", [-2.0, 2.0, -50.0])
def test_known_cubic(run, tmp_path, a3):
    status, figures, errors = figures_of(run, tmp_path, 2e-3, cubic(5.0, a3))
    assert status == 0, errors
    assert figures["pin_dbm"] == pytest.approx(10 * np.log10(4e-6 / 400 / 1e-3), abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(exact_iip3_dbm(5.0, a3), abs=0.02)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=1e-3)
    assert figures["tone_gain_db"] == pytest.approx(20 * np.log10(np.sqrt(2) * 5.0), abs=0.01)


def test_cubic_four_times_larger_reads_6_db_lower(run, tmp_path):
    _, small, _ = figures_of(run, tmp_path, 2e-3, cubic(5.0, -2.0))
    _, large, _ = figures_of(run, tmp_path, 2e-3, cubic(5.0, -8.0))
    assert small["iip3_dbm"] - large["iip3_dbm"] == pytest.approx(6.0206, abs=0.01)


def test_level_does_not_move_the_intercept(run, tmp_path):
    _, low, _ = figures_of(run, tmp_path, 2e-3, cubic(5.0, -2.0))
    _, high, _ = figures_of(run, tmp_path, 6.3e-3, cubic(5.0, -2.0))
    assert high["pin_dbm"] - low["pin_dbm"] == pytest.approx(9.966, abs=0.01)
    assert high["iip3_dbm"] == pytest.approx(low["iip3_dbm"], abs=0.02)


# Unequal sides in both orders, so the worse side is taken
@pytest.mark.parametrize("side", ["below", "above"])
def test_worse_side_is_taken(run, tmp_path, side):
    # An extra product on one side only, at 10 dB more than the cubic gives
    amplitude, a1, a3 = 2e-3, 5.0, -2.0
    product = 0.75 * abs(a3) * amplitude ** 3 * np.sqrt(10)
    frequency = 2 * LOWER - UPPER if side == "below" else 2 * UPPER - LOWER
    extra = product * np.cos(frequency * WINDOW)
    status, figures, errors = figures_of(run, tmp_path, amplitude, cubic(a1, a3), extra=extra)
    assert status == 0, errors
    worse = "iip3_low_dbm" if side == "below" else "iip3_high_dbm"
    better = "iip3_high_dbm" if side == "below" else "iip3_low_dbm"
    assert figures[worse] < figures[better] - 2.0
    assert figures["iip3_dbm"] == figures[worse]


# Windows and runs that must fail
def test_window_of_a_fractional_spacing_fails(run, tmp_path):
    time = 100e-9 + 2e-12 * np.arange(12501)
    status, _, errors = figures_of(run, tmp_path, 2e-3, cubic(5.0, -2.0), time=time[:12001])
    assert status == 1
    assert "not a whole number" in error_line(errors)


def test_window_of_one_spacing_period_fails(run, tmp_path):
    # 25 ns holds whole periods of the 40 MHz spacing but puts the empty bins between two
    status, _, errors = figures_of(run, tmp_path, 2e-3, cubic(5.0, -2.0), time=WINDOW[:12501])
    assert status == 1
    assert "not a whole number" in error_line(errors)


def test_unsettled_run_fails(run, tmp_path):
    # A bias line still moving with a 20 ns time constant
    drift = 1e-3 * np.exp(-(WINDOW - WINDOW[0]) / 20e-9) * np.cos(2 * np.pi * 5.2e9 * WINDOW)
    status, _, errors = figures_of(run, tmp_path, 2e-3, cubic(5.0, -2.0), extra=drift)
    assert status == 1
    assert "not settled" in error_line(errors)


def test_linear_output_fails(run, tmp_path):
    status, _, errors = figures_of(run, tmp_path, 2e-3, cubic(5.0, 0.0))
    assert status == 1
    assert "third-order product" in error_line(errors)


def test_one_tone_missing_fails(run, tmp_path):
    emf = 2e-3 * np.cos(LOWER * WINDOW)
    write_tran(tmp_path / "twotone.dat", emf, 5 * emf / 2, -5 * emf / 2, WINDOW)
    status, _, errors = run(twotone, tmp_path)
    assert status == 1
    assert "lacks one of the tones" in error_line(errors)


def test_missing_file_fails(run, tmp_path):
    status, _, errors = run(twotone, tmp_path)
    assert status == 1
    assert "missing file" in error_line(errors)


def test_garbled_file_fails(run, tmp_path):
    (tmp_path / "twotone.dat").write_text("1e-7 0.1 1e-7 0.2 1e-7 oops\n")
    status, _, errors = run(twotone, tmp_path)
    assert status == 1
    assert "not a number" in error_line(errors)
