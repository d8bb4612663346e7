# S-parameter figures

import numpy as np
import pytest

from measure import sparam
from conftest import error_line
from wrdata import FREQUENCY, from_mixed, three_port, write_sparam

ROOT2 = np.sqrt(2.0)
CENTRE = int(np.argmin(np.abs(FREQUENCY - 5.2e9)))


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def measure(run, tmp_path, s):
    write_sparam(tmp_path, s)
    status, figures, errors = run(sparam, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    return figures


# Mixed-mode conversion against the textbook formulas
def test_scikit_rf_matches_formulas():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(FREQUENCY.size, 3, 3)) + 1j * rng.normal(size=(FREQUENCY.size, 3, 3))
    mixed = sparam.mixed_mode(FREQUENCY, s)
    np.testing.assert_allclose(mixed[:, 0, 2], (s[:, 1, 0] - s[:, 2, 0]) / ROOT2, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 1, 2], (s[:, 1, 0] + s[:, 2, 0]) / ROOT2, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 2, 0], (s[:, 0, 1] - s[:, 0, 2]) / ROOT2, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 2, 2], s[:, 0, 0], atol=1e-12)


def test_hand_mapping_round_trip():
    s = from_mixed(s11=0.1, sds21=polar(3, 40), ssd12=0.02, sdd22=polar(0.3, -20), scs21=0.05j)
    mixed = sparam.mixed_mode(FREQUENCY, s)
    np.testing.assert_allclose(mixed[:, 0, 2], polar(3, 40), atol=1e-12)
    np.testing.assert_allclose(mixed[:, 0, 0], polar(0.3, -20), atol=1e-12)
    np.testing.assert_allclose(mixed[:, 1, 2], 0.05j, atol=1e-12)
    np.testing.assert_allclose(mixed[:, 1, 1], 0, atol=1e-12)


# Ideal balun
@pytest.mark.parametrize("phase", [0, 100, -100, 179, 181])
def test_ideal_balun(run, tmp_path, phase):
    s21 = polar(1 / ROOT2, phase)
    figures = measure(run, tmp_path, three_port(s21=s21, s31=-s21, s11=0.1))
    assert figures["sds21_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["scs21_max_db"] <= -100


# DR9 half-amplitude split, with the common mode exactly zero
def test_dr9_split(run, tmp_path):
    figures = measure(run, tmp_path, three_port(s21=0.5, s31=-0.5))
    assert figures["sds21_db"] == pytest.approx(20 * np.log10(0.5 * ROOT2), abs=1e-3)
    assert figures["sds21_db"] == pytest.approx(-3.0103, abs=1e-3)

    # Zero common mode reads as the -300 dB floor, a number that passes any upper limit
    assert figures["scs21_max_db"] == pytest.approx(-300.0)


# Imbalance and phase error in both output orders
@pytest.mark.parametrize("phase", [0, 100, -100])
def test_imbalance_signs_flip(run, tmp_path, phase):
    outp = polar(10 ** (0.5 / 20) / ROOT2, phase + 183)
    outm = polar(1 / ROOT2, phase)
    figures = measure(run, tmp_path, three_port(s21=outp, s31=outm))
    assert figures["imbalance_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-4)

    swapped = measure(run, tmp_path, three_port(s21=outm, s31=outp))
    assert swapped["imbalance_db"] == pytest.approx(-0.5, abs=1e-4)
    assert swapped["phase_error_deg"] == pytest.approx(-3.0, abs=1e-4)


@pytest.mark.parametrize("phase", [0, 100, -100])
@pytest.mark.parametrize("between, error", [(179, -1.0), (181, 1.0), (180, 0.0), (-179, 1.0)])
def test_phase_error_near_wrap(run, tmp_path, phase, between, error):
    s = three_port(s21=polar(0.7, phase + between), s31=polar(0.7, phase))
    figures = measure(run, tmp_path, s)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=1e-4)


def test_phase_error_wraps_into_half_open_range():
    _, error = sparam.balance(polar(0.7, 0), polar(0.7, 0), "test")
    assert error == pytest.approx(180.0)
    _, error = sparam.balance(polar(0.7, 1), polar(0.7, 0), "test")
    assert error == pytest.approx(-179.0)


@pytest.mark.parametrize("zero", ["s21", "s31"])
def test_zero_output_fails(run, tmp_path, zero):
    values = {"s21": 0.5, "s31": -0.5}
    values[zero] = 0.0
    write_sparam(tmp_path, three_port(**values))
    status, figures, errors = run(sparam, tmp_path)
    assert status != 0 and figures == {}
    message = error_line(errors)
    assert "zero" in message and "sparam.dat" in message


# Mu of known two-ports
def test_mu_isolator_is_unbounded():
    two_port = np.array([[[0, 0], [2, 0]]], dtype=complex)
    assert sparam.mu(two_port)[0] == np.inf


def test_mu_hand_computed():
    # Delta = 0.25 - 0.2 = 0.05, so mu = 0.75 / (|0.5 - 0.5 * 0.05| + 0.2) = 0.75 / 0.675
    two_port = np.array([[[0.5, 0.1], [2.0, 0.5]]], dtype=complex)
    assert sparam.mu(two_port)[0] == pytest.approx(0.75 / 0.675, rel=1e-12)

    # Delta = -0.6 - 0.25j, conj(S11) Delta = -0.125 + 0.3j, so mu = 0.75 / (|-0.375 - 0.3j| + 0.6)
    two_port = np.array([[[0.5j, 0.2], [3.0, -0.5]]], dtype=complex)
    assert sparam.mu(two_port)[0] == pytest.approx(0.75 / (np.sqrt(0.230625) + 0.6), rel=1e-12)

    # Unequal ports tell mu from its output-side twin: Delta = -0.02, mu = 0.91 / (0.606 + 0.2)
    two_port = np.array([[[0.3, 0.1], [2.0, 0.6]]], dtype=complex)
    assert sparam.mu(two_port)[0] == pytest.approx(0.91 / 0.806, rel=1e-12)


def test_mu_through_mixed_mode(run, tmp_path):
    s = from_mixed(s11=0.5j, sds21=3.0, ssd12=0.2, sdd22=-0.5, scs21=0.3, scc22=0.4)
    figures = measure(run, tmp_path, s)
    assert figures["mu_min"] == pytest.approx(0.75 / (np.sqrt(0.230625) + 0.6), rel=1e-5)
    assert figures["scs21_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)

    s = from_mixed(s11=0.3, sds21=2.0, ssd12=0.1, sdd22=0.6, scc22=0.2)
    assert measure(run, tmp_path, s)["mu_min"] == pytest.approx(0.91 / 0.806, rel=1e-5)


def test_mu_isolator_through_script(run, tmp_path):
    # Rounding in the mixed-mode conversion leaves a denominator near 1e-16, so mu reads huge
    figures = measure(run, tmp_path, from_mixed(s11=0, sds21=2, ssd12=0, sdd22=0))
    assert figures["mu_min"] > 1e12


def test_mu_unbounded_everywhere_fails(run, tmp_path, monkeypatch):
    isolator = np.zeros((FREQUENCY.size, 3, 3), dtype=complex)
    isolator[:, 0, 2] = 2.0
    monkeypatch.setattr(sparam, "mixed_mode", lambda frequency, s: isolator)
    write_sparam(tmp_path, three_port(s21=0.5, s31=-0.5))
    status, figures, errors = run(sparam, tmp_path)
    assert status != 0 and figures == {}
    assert "mu is unbounded" in error_line(errors)


# Worst cases at other frequencies, in both orders
def peaked(low, high, at):
    values = np.full(FREQUENCY.size, low, dtype=complex)
    values[at] = high
    return values


@pytest.mark.parametrize("index", [0, 150, 398])
def test_mu_worst_point(run, tmp_path, index):
    # mu of the base network is 0.75 / 0.675, and 0.75 / 1.075 where S12 S21 rises to 0.6
    s12 = peaked(0.1, 0.3, index)
    s = from_mixed(s11=0.5, sds21=2.0, ssd12=s12, sdd22=0.5)
    expected = 0.75 / (abs(0.5 - 0.5 * (0.25 - 0.6)) + 0.6)
    assert measure(run, tmp_path, s)["mu_min"] == pytest.approx(expected, rel=1e-5)

    s = from_mixed(s11=0.5, sds21=2.0, ssd12=0.3 + 0.1 - s12, sdd22=0.5)
    assert measure(run, tmp_path, s)["mu_min"] == pytest.approx(expected, rel=1e-5)


def test_s11_worst_in_band_both_orders(run, tmp_path):
    band = np.nonzero((FREQUENCY > 5.14e9) & (FREQUENCY < 5.36e9))[0]
    assert band.size == 5
    for worst in (band[0], band[-1]):
        s11 = peaked(0.1, 0.3, worst)
        s11[band[0] - 1] = 0.9
        s11[band[-1] + 1] = 0.9
        figures = measure(run, tmp_path, three_port(s21=0.5, s31=-0.5, s11=s11))
        assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


@pytest.mark.parametrize("index", [0, 398])
def test_scs21_worst_both_ends(run, tmp_path, index):
    common = peaked(0.01, 0.2, index)
    s = from_mixed(s11=0, sds21=3.0, ssd12=0.01, sdd22=0.2, scs21=common)
    assert measure(run, tmp_path, s)["scs21_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)


# Sweep coverage
@pytest.mark.parametrize("keep, missing", [
    (lambda f: np.abs(f - 5.2e9) > 1e6, "5.2 GHz"),
    (lambda f: f < 19.9e9, "20 GHz"),
    (lambda f: f > 0.12e9, "0.1 GHz"),
    (lambda f: (f < 5.14e9) | (f > 5.31e9), "need at least 3"),
])
def test_incomplete_sweep_fails(run, tmp_path, keep, missing):
    mask = keep(FREQUENCY)
    if missing == "need at least 3":
        mask[CENTRE] = True
    s = three_port(s21=0.5, s31=-0.5)[mask]
    write_sparam(tmp_path, s, FREQUENCY[mask])
    status, figures, errors = run(sparam, tmp_path)
    assert status != 0 and figures == {}
    assert missing in error_line(errors)


# Frequency of the S11 minimum and mu at 0.1 GHz
def dip(centre_hz, depth_db=-20.0, curvature=40.0):
    """S11 whose magnitude in dB is a parabola with its vertex at centre_hz."""
    db = np.minimum(depth_db + curvature * ((FREQUENCY - centre_hz) / 1e9) ** 2, 0.0)
    return 10.0 ** (db / 20.0)


def matched(s11):
    return from_mixed(s11=s11, sds21=2.0, ssd12=0.1, sdd22=0.5)


@pytest.mark.parametrize("centre", [5.32e9, 4.61e9, 6.2e9])
def test_s11_minimum_between_points(run, tmp_path, centre):
    figures = measure(run, tmp_path, matched(dip(centre)))
    assert figures["s11_min_ghz"] == pytest.approx(centre / 1e9, abs=1e-4)


def test_s11_minimum_deeper_dip_both_orders(run, tmp_path):
    for deep, shallow in ((4.6e9, 6.4e9), (6.4e9, 4.6e9)):
        s11 = np.minimum(dip(deep, -30.0), dip(shallow, -25.0))
        figures = measure(run, tmp_path, matched(s11))
        assert figures["s11_min_ghz"] == pytest.approx(deep / 1e9, abs=2e-3)


def test_s11_minimum_outside_span_reads_its_edge(run, tmp_path):
    figures = measure(run, tmp_path, matched(dip(8.0e9, curvature=2.0)))
    assert figures["s11_min_ghz"] == pytest.approx(7.0, abs=1e-9)


# Shift of the S11 minimum from high gain to low gain, and its sign in both orders
@pytest.mark.parametrize("high_ghz, low_ghz", [(5.27, 5.43), (5.43, 5.27)])
def test_s11_minimum_shift_with_mode(run, tmp_path, high_ghz, low_ghz):
    write_sparam(tmp_path, matched(dip(high_ghz * 1e9)), lowgain=matched(dip(low_ghz * 1e9)))
    status, figures, errors = run(sparam, tmp_path)
    assert status == 0, errors
    assert figures["s11_min_ghz"] == pytest.approx(high_ghz, abs=1e-4)
    assert figures["lowgain_s11_min_ghz"] == pytest.approx(low_ghz, abs=1e-4)
    assert figures["s11_min_shift_ghz"] == pytest.approx(low_ghz - high_ghz, abs=2e-4)


@pytest.mark.parametrize("index, low", [(0, True), (150, False)])
def test_mu_low_is_the_first_point(run, tmp_path, index, low):
    s12 = peaked(0.1, 0.3, index)
    s = from_mixed(s11=0.5, sds21=2.0, ssd12=s12, sdd22=0.5)
    worst = 0.75 / (abs(0.5 - 0.5 * (0.25 - 0.6)) + 0.6)
    base = 0.75 / (abs(0.5 - 0.5 * (0.25 - 0.2)) + 0.2)
    figures = measure(run, tmp_path, s)
    assert figures["mu_low"] == pytest.approx(worst if low else base, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(worst, rel=1e-5)


# Gain step: a quarter of the signal in low gain is 20 log 4, and the sign follows the order
def test_gain_step_of_a_quarter(run, tmp_path):
    high = three_port(s21=2.0, s31=-2.0, s11=0.1)
    low = three_port(s21=0.5, s31=-0.5, s11=0.2)
    write_sparam(tmp_path, high, lowgain=low)
    status, figures, errors = run(sparam, tmp_path)
    assert status == 0, errors
    assert figures["gain_step_db"] == pytest.approx(12.0412, abs=1e-3)
    assert figures["sds21_db"] == pytest.approx(20 * np.log10(2 * ROOT2), abs=1e-3)
    assert figures["lowgain_sds21_db"] == pytest.approx(20 * np.log10(0.5 * ROOT2), abs=1e-3)

    # Each mode's S11 comes from its own file
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["lowgain_s11_max_db"] == pytest.approx(-13.9794, abs=1e-3)

    write_sparam(tmp_path, low, lowgain=high)
    status, swapped, errors = run(sparam, tmp_path)
    assert status == 0, errors
    assert swapped["gain_step_db"] == pytest.approx(-12.0412, abs=1e-3)
    assert swapped["lowgain_s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


# Low-gain balance from the low-gain file only
def test_lowgain_balance_from_its_own_run(run, tmp_path):
    high = three_port(s21=polar(1 / ROOT2, 0), s31=polar(1 / ROOT2, 180))
    low = three_port(s21=polar(10 ** (0.5 / 20) / ROOT2, 183), s31=polar(1 / ROOT2, 0))
    write_sparam(tmp_path, high, lowgain=low)
    status, figures, errors = run(sparam, tmp_path)
    assert status == 0, errors
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-4)
    assert figures["lowgain_imbalance_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["lowgain_phase_error_deg"] == pytest.approx(3.0, abs=1e-4)
