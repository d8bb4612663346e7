# Harmonic levels and cubic term

import numpy as np
import pytest

from conftest import error_line
import measure
from measure import harmonic
from wrdata import OMEGA, WINDOW, write, write_tran

# High-gain pass: five fit levels from -40 to -28 dBm, then six more up to -10 dBm
LEVELS_DBM = np.arange(-40.0, -9.0, 3.0)
AMPLITUDES = np.sqrt(8 * 50 * 1e-3 * 10 ** (LEVELS_DBM / 10))
TOP = AMPLITUDES[4]
NAMES = ["gain0_db", "cubic_mag_per_v2", "cubic_angle_deg", "iip3_dbm", "iip3_compression_dbm",
         "compression_db", "hd2_dbc", "hd3_dbc", "cubic_spread_db", "limit_dbm"] \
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


def gain_curve(change_db, gain0=2.0 * np.exp(1j * np.radians(-40))):
    """A pure fundamental whose gain moves by change_db(available power in dBm)."""
    def differential(amplitude, time):
        level = 10 * np.log10(amplitude ** 2 / (8 * 50) / 1e-3)
        level_gain = gain0 * 10 ** (change_db(level) / 20)
        return np.real(level_gain / np.sqrt(2) * amplitude * np.exp(1j * (OMEGA * time + 0.3)))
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
    x = gain * TOP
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
    for level, amplitude in enumerate(AMPLITUDES[:5], start=1):
        expected = gain0 * (1 + cubic * amplitude ** 2)
        assert figures["gain_db_%d" % level] == pytest.approx(20 * np.log10(abs(expected)), abs=1e-4)
        assert figures["phase_deg_%d" % level] == pytest.approx(np.degrees(np.angle(expected)), abs=1e-3)
    expected = (1 + cubic * TOP ** 2) / (1 + cubic * AMPLITUDES[0] ** 2)
    assert figures["compression_db"] == pytest.approx(20 * np.log10(abs(expected)), abs=1e-4)


def test_fifth_order_shows_spread(run, tmp_path):
    gain = 2.0
    a3 = -(4 / 3) / (gain ** 2 * 8 * 50 * 1e-3 * 10 ** (-15 / 10))
    a5 = -0.05 / (0.625 * (gain * TOP) ** 4)
    write_levels(tmp_path, polynomial(1.0, 0.0, a3, gain, a5=a5))
    assert harmonic_figures(run, tmp_path)["cubic_spread_db"] > 0.3


# Gain that rises 0.01 dB per dB and loses 0.29 dB per dB more above -28 dBm, so 1 dB down at -24 dBm
def test_high_gain_limit_above_the_fit(run, tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: 0.01 * (level + 40) - 0.29 * max(level + 28, 0)))
    figures = harmonic_figures(run, tmp_path)
    assert figures["limit_dbm"] == pytest.approx(-24.0, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(0.12, abs=1e-4)
    assert figures["gain_db_5"] - figures["gain_db_1"] == pytest.approx(0.12, abs=1e-4)
    assert figures["cubic_angle_deg"] == pytest.approx(0.0, abs=0.5)


# Levels above the fit move the limit and leave the fit alone
def test_high_gain_fit_ignores_the_extra_levels(run, tmp_path):
    (tmp_path / "early").mkdir()
    (tmp_path / "late").mkdir()
    write_levels(tmp_path / "early", gain_curve(lambda level: 0.01 * (level + 40) - 0.5 * max(level + 28, 0)))
    write_levels(tmp_path / "late", gain_curve(lambda level: 0.01 * (level + 40) - 0.5 * max(level + 22, 0)))
    early = harmonic_figures(run, tmp_path / "early")
    late = harmonic_figures(run, tmp_path / "late")
    assert early["limit_dbm"] == pytest.approx(-28.0 + 3 * 1.12 / 1.47, abs=1e-3)
    assert late["limit_dbm"] == pytest.approx(-22.0 + 3 * 1.18 / 1.47, abs=1e-3)
    for name in NAMES:
        if name != "limit_dbm":
            assert early[name] == pytest.approx(late[name], abs=1e-9)


def test_high_gain_pass_short_of_1_db_fails(run, tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: -0.03 * (level + 40)))
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "highest level, -10.00 dBm, is only 0.900 dB below" in error_line(errors)


def test_high_gain_pass_missing_an_extra_level_fails(run, tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: -0.29 * max(level + 28, 0)))
    (tmp_path / "harmonic_11.dat").unlink()
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors) and "harmonic_11.dat" in error_line(errors)


# Inputs that cannot be fitted
def test_missing_level_fails(run, tmp_path):
    write_levels(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0))
    (tmp_path / "harmonic_3.dat").unlink()
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors) and "harmonic_3.dat" in error_line(errors)


def test_levels_out_of_order_fail(run, tmp_path):
    write_levels(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0), amplitudes=AMPLITUDES[[0, 1, 3, 2] + list(range(4, 11))])
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "harmonic_4.dat" in error_line(errors) and "not above" in error_line(errors)


def test_equal_levels_are_singular():
    with pytest.raises(harmonic.MeasureError, match="singular"):
        harmonic.fit([0.01, 0.01, 0.01], [2.0, 2.0, 2.1], "test")



# Low-gain pass: five fit levels from -28 to -16 dBm, then four more up to 0 dBm
LOWGAIN_DBM = np.array([-28.0, -25.0, -22.0, -19.0, -16.0, -10.0, -6.0, -3.0, 0.0])
LOWGAIN_AMPLITUDES = np.sqrt(8 * 50 * 1e-3 * 10 ** (LOWGAIN_DBM / 10))


def lowgain_figures(tmp_path):
    return dict((name, value) for name, value, _ in harmonic.lowgain_measure(str(tmp_path)))


# Gain that falls 0.01 dB per dB, and 0.2 dB more above -12 dBm, so exactly 1 dB at -8 dBm
def test_limit_of_a_known_compression(tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: -0.2 * max(level + 12, 0) - 0.01 * (level + 28)),
                 amplitudes=LOWGAIN_AMPLITUDES)
    figures = lowgain_figures(tmp_path)
    assert figures["limit_dbm"] == pytest.approx(-8.0, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(-0.12, abs=1e-4)
    assert figures["gain_db_1"] == pytest.approx(20 * np.log10(2.0), abs=1e-4)


# Piecewise straight gain, where the interpolation is exact
@pytest.mark.parametrize("knee, limit", [(-16.0, -13.5), (-12.0, -9.5)])
def test_limit_interpolates_between_levels(knee, limit):
    gains = 10.0 - 0.4 * np.maximum(LOWGAIN_DBM - knee, 0.0)
    assert harmonic.limit_dbm(LOWGAIN_DBM, gains, "test") == pytest.approx(limit, abs=1e-9)


def test_limit_takes_the_first_fall():
    first = np.array([10.0, 10.0, 10.0, 10.0, 9.5, 8.5, 9.8, 7.0, 6.0])
    assert harmonic.limit_dbm(LOWGAIN_DBM, first, "test") == pytest.approx(-13.0, abs=1e-9)
    later = np.array([10.0, 10.0, 10.0, 10.0, 9.5, 9.5, 9.8, 8.2, 6.0])
    assert harmonic.limit_dbm(LOWGAIN_DBM, later, "test") == pytest.approx(-4.5, abs=1e-9)


def test_limit_ignores_a_rise():
    gains = np.array([10.0, 10.5, 11.2, 11.0, 10.0, 9.2, 8.4, 8.0, 7.0])
    assert harmonic.limit_dbm(LOWGAIN_DBM, gains, "test") == pytest.approx(-9.0, abs=1e-9)


def test_limit_not_reached_fails():
    gains = 10.0 - 0.1 * np.arange(LOWGAIN_DBM.size)
    with pytest.raises(harmonic.MeasureError, match="only 0.800 dB below.*add a higher level"):
        harmonic.limit_dbm(LOWGAIN_DBM, gains, "test")


@pytest.mark.parametrize("levels, gains", [(LOWGAIN_DBM[::-1], np.linspace(10, 5, 9)),
                                           (LOWGAIN_DBM, np.linspace(10, 5, 8)),
                                           (LOWGAIN_DBM, np.array([10.0, np.nan] + [5.0] * 7))])
def test_limit_of_bad_levels_fails(levels, gains):
    with pytest.raises(harmonic.MeasureError):
        harmonic.limit_dbm(levels, gains, "test")


# Sign of the compression from -28 to -16 dBm
@pytest.mark.parametrize("slope, expected", [(-0.05, -0.6), (0.05, 0.6)])
def test_compression_keeps_its_sign(tmp_path, slope, expected):
    write_levels(tmp_path, gain_curve(lambda level: slope * (level + 28) - 2.0 * (level > -15)),
                 amplitudes=LOWGAIN_AMPLITUDES)
    figures = lowgain_figures(tmp_path)
    assert figures["compression_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["gain_db_5"] - figures["gain_db_1"] == pytest.approx(expected, abs=1e-3)


def test_low_gain_pass_short_of_1_db_fails(tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: -0.02 * (level + 28)), amplitudes=LOWGAIN_AMPLITUDES)
    with pytest.raises(harmonic.MeasureError, match="highest level, -?0.00 dBm.*add a higher level"):
        harmonic.lowgain_measure(str(tmp_path))


def test_low_gain_pass_missing_its_top_level_fails(tmp_path):
    write_levels(tmp_path, gain_curve(lambda level: -0.2 * max(level + 12, 0)), amplitudes=LOWGAIN_AMPLITUDES)
    (tmp_path / "harmonic_9.dat").unlink()
    with pytest.raises(harmonic.MeasureError, match="missing file.*harmonic_9.dat"):
        harmonic.lowgain_measure(str(tmp_path))


def test_level_beyond_the_deck_fails(run, tmp_path):
    write_levels(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0), amplitudes=np.append(AMPLITUDES, 2 * AMPLITUDES[-1]))
    status, figures, errors = run(harmonic, tmp_path)
    assert status != 0 and figures == {}
    assert "harmonic_12.dat is present" in error_line(errors)


# v(vbin) against the EMF
def write_vbin(directory, vbin, amplitudes=AMPLITUDES):
    for level, amplitude in enumerate(amplitudes, start=1):
        emf = amplitude * np.cos(OMEGA * WINDOW + 0.3)
        write(directory / ("vbin_%d.dat" % level), WINDOW, [emf, vbin(amplitude, WINDOW)])


def test_vbin_intercept_of_a_real_cubic(tmp_path):
    gain = 3.0
    a3 = -(4 / 3) / (gain ** 2 * 8 * 50 * 1e-3 * 10 ** (-5 / 10))
    write_vbin(tmp_path, polynomial(1.0, 2.0, a3, gain))
    assert harmonic.vbin_iip3_dbm(str(tmp_path), harmonic.HIGH_LEVELS) == pytest.approx(-5.0, abs=0.2)


def test_vbin_intercept_of_a_quadrature_cubic(tmp_path):
    cubic = 0.5 * np.exp(1j * np.radians(-100))

    def vbin(amplitude, time):
        level_gain = 6.0 * (1 + cubic * amplitude ** 2)
        return np.real(level_gain / 2 * amplitude * np.exp(1j * (OMEGA * time + 0.3)))

    write_vbin(tmp_path, vbin, amplitudes=LOWGAIN_AMPLITUDES)
    expected = 10 * np.log10(1 / 0.5 / (8 * 50) / 1e-3)
    assert harmonic.vbin_iip3_dbm(str(tmp_path), harmonic.LOWGAIN_LEVELS) == pytest.approx(expected, abs=0.01)


def test_vbin_missing_level_fails(tmp_path):
    write_vbin(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0))
    (tmp_path / "vbin_4.dat").unlink()
    with pytest.raises(harmonic.MeasureError, match="missing file.*vbin_4.dat"):
        harmonic.vbin_iip3_dbm(str(tmp_path), harmonic.HIGH_LEVELS)


def test_vbin_garbled_level_fails(tmp_path):
    write_vbin(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0))
    write_tran(tmp_path / "vbin_2.dat", np.zeros(WINDOW.size), np.zeros(WINDOW.size), np.zeros(WINDOW.size))
    with pytest.raises(harmonic.MeasureError, match="vbin_2.dat line 1: 6 columns, expected 4"):
        harmonic.vbin_iip3_dbm(str(tmp_path), harmonic.HIGH_LEVELS)


def test_vbin_levels_out_of_order_fail(tmp_path):
    write_vbin(tmp_path, polynomial(1.0, 0.0, -20.0, 2.0), amplitudes=AMPLITUDES[[1, 0] + list(range(2, 11))])
    with pytest.raises(harmonic.MeasureError, match="vbin_2.dat.*not above"):
        harmonic.vbin_iip3_dbm(str(tmp_path), harmonic.HIGH_LEVELS)


# Available power of the 50 ohm source, as the benches set their levels
@pytest.mark.parametrize("amplitude, dbm", [(6.3246e-3, -40.0), (25.179e-3, -28.0), (0.63246, 0.0),
                                            (2 * 0.63246, 6.0206)])
def test_power_of_the_source(amplitude, dbm):
    assert float(measure.power_dbm(amplitude)) == pytest.approx(dbm, abs=1e-3)
    assert float(measure.power_dbm(amplitude, source_ohms=100.0)) == pytest.approx(dbm - 3.0103, abs=1e-3)
