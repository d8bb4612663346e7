# Harmonic levels and cubic term

import numpy as np
import pytest

from conftest import error_line
from measure import harmonic
from wrdata import OMEGA, WINDOW, write_tran

LEVELS_DBM = np.array([-40.0, -36.0, -32.0, -28.0, -24.0])
AMPLITUDES = np.sqrt(8 * 50 * 1e-3 * 10 ** (LEVELS_DBM / 10))
NAMES = ["gain0_db", "cubic_mag_per_v2", "cubic_angle_deg", "iip3_dbm", "iip3_compression_dbm",
         "compression_db", "hd2_dbc", "hd3_dbc", "cubic_spread_db"] \
    + ["gain_db_%d" % level for level in range(1, 6)] + ["phase_deg_%d" % level for level in range(1, 6)]


def write_levels(directory, differential, amplitudes=AMPLITUDES, common=0.0):
    """Write one file per level, with vd = differential(E amplitude, time) split about a common mode."""
    for level, amplitude in enumerate(amplitudes, start=1):
        emf = amplitude * np.cos(OMEGA * WINDOW + 0.3)
        vd = differential(amplitude, WINDOW)
        path = directory / ("harmonic_%d.dat" % level)
        write_tran(path, emf, common + vd / 2, common - vd / 2)


def harmonic_figures(run, tmp_path):
    status, figures, errors = run(harmonic, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    assert sorted(figures) == sorted(NAMES)
    return figures


def polynomial(a1, a2, a3, gain, a5=0.0):
    """Memoryless polynomial of the linear output gain E(t), delayed by 50 degrees."""
    def differential(amplitude, time):
        x = gain * amplitude * np.cos(OMEGA * time + 0.3 - np.radians(50))
        return a1 * x + a2 * x ** 2 + a3 * x ** 3 + a5 * x ** 5
    return differential


# Real cubic term against the textbook intercept
def test_real_cubic(run, tmp_path):
    gain = 2.0
    intercept_squared = 8 * 50 * 1e-3 * 10 ** (-15 / 10)
    a3 = -(4 / 3) / (gain ** 2 * intercept_squared)
    a2 = 3.0
    common = 0.5 + 0.2 * np.cos(2 * OMEGA * WINDOW)
    write_levels(tmp_path, polynomial(1.0, a2, a3, gain), common=common)
    figures = harmonic_figures(run, tmp_path)

    assert figures["iip3_dbm"] == pytest.approx(-15.0, abs=0.2)
    assert figures["iip3_compression_dbm"] == pytest.approx(-15.0, abs=0.2)
    assert abs(figures["cubic_angle_deg"]) == pytest.approx(180.0, abs=0.01)
    assert figures["gain0_db"] == pytest.approx(20 * np.log10(np.sqrt(2) * gain), abs=0.01)
    assert figures["cubic_spread_db"] < 0.01

    # Harmonics of the top level
    x = gain * AMPLITUDES[-1]
    fundamental = x + 0.75 * a3 * x ** 3
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(a2 * x ** 2 / 2 / fundamental), abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(abs(a3) * x ** 3 / 4 / fundamental), abs=0.01)
    assert figures["compression_db"] == pytest.approx(
        20 * np.log10(fundamental / x) - 20 * np.log10(1 + 0.75 * a3 * (gain * AMPLITUDES[0]) ** 2), abs=1e-3)
    assert figures["phase_deg_1"] == pytest.approx(-50.0, abs=0.01)


# Quadrature cubic term, which a compression-only fit reads 3 dB high
def test_quadrature_cubic(run, tmp_path):
    gain0 = 4.0 * np.exp(1j * np.radians(30))
    cubic = 125.0 * np.exp(1j * np.radians(120))
    assert abs(cubic) * 8 * 50 * 1e-3 * 10 ** (-30 / 10) == pytest.approx(0.05)

    def differential(amplitude, time):
        level_gain = gain0 * (1 + cubic * amplitude ** 2)
        return np.real(level_gain / np.sqrt(2) * amplitude * np.exp(1j * (OMEGA * time + 0.3)))

    write_levels(tmp_path, differential)
    figures = harmonic_figures(run, tmp_path)

    assert figures["iip3_dbm"] == pytest.approx(-16.99, abs=0.2)
    assert figures["iip3_compression_dbm"] - figures["iip3_dbm"] == pytest.approx(3.01, abs=0.05)
    assert figures["cubic_mag_per_v2"] == pytest.approx(125.0, rel=1e-4)
    assert figures["cubic_angle_deg"] == pytest.approx(120.0, abs=0.01)
    assert figures["gain0_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)
    assert figures["cubic_spread_db"] < 0.01
    for level, amplitude in enumerate(AMPLITUDES, start=1):
        expected = gain0 * (1 + cubic * amplitude ** 2)
        assert figures["gain_db_%d" % level] == pytest.approx(20 * np.log10(abs(expected)), abs=1e-4)
        assert figures["phase_deg_%d" % level] == pytest.approx(np.degrees(np.angle(expected)), abs=1e-3)
    expected = (1 + cubic * AMPLITUDES[-1] ** 2) / (1 + cubic * AMPLITUDES[0] ** 2)
    assert figures["compression_db"] == pytest.approx(20 * np.log10(abs(expected)), abs=1e-4)


def test_fifth_order_shows_spread(run, tmp_path):
    gain = 2.0
    a3 = -(4 / 3) / (gain ** 2 * 8 * 50 * 1e-3 * 10 ** (-15 / 10))
    a5 = -0.05 / (0.625 * (gain * AMPLITUDES[-1]) ** 4)
    write_levels(tmp_path, polynomial(1.0, 0.0, a3, gain, a5=a5))
    assert harmonic_figures(run, tmp_path)["cubic_spread_db"] > 0.3


# Inputs that cannot be fitted
def test_missing_level_fails(run, tmp_path):
    write_levels(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0))
    (tmp_path / "harmonic_3.dat").unlink()
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors) and "harmonic_3.dat" in error_line(errors)


def test_levels_out_of_order_fail(run, tmp_path):
    write_levels(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0), amplitudes=AMPLITUDES[[0, 1, 3, 2, 4]])
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "harmonic_4.dat" in error_line(errors) and "not above" in error_line(errors)


def test_equal_levels_are_singular():
    with pytest.raises(harmonic.MeasureError, match="singular"):
        harmonic.fit([0.01, 0.01, 0.01], [2.0, 2.0, 2.1], "test")

