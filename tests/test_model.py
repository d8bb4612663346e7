# Model parameters, the compiled model and its error

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from measure import MeasureError, harmonic, model, twotone
from measure.ngdata import read
from wrdata import FREQUENCY, three_port, write, write_sparam

CENTRE = np.array([5.2e9])
OMEGA = 2 * np.pi * 5.2e9


def write_point(path, *vectors):
    return write(path, CENTRE, [np.array([value], dtype=complex) for value in vectors])


# Block gains on known values
def test_lna_gain_is_vbin_over_half_the_emf(tmp_path):
    write_point(tmp_path / "lna.dat", 1.0, 4.0 * np.exp(2j))
    gain = model.lna_gain(tmp_path)
    assert abs(gain) == pytest.approx(8.0, rel=1e-9)
    assert np.angle(gain) == pytest.approx(2.0, abs=1e-9)


def test_lna_gain_follows_the_emf(tmp_path):
    write_point(tmp_path / "lna.dat", 2.0j, 4.0)
    assert model.lna_gain(tmp_path) == pytest.approx(-4.0j, rel=1e-9)


def test_norton_of_a_known_admittance(tmp_path):
    write_point(tmp_path / "lna_output.dat", 1 / 1790.0 + 1j * OMEGA * 118e-15)
    resistance, capacitance = model.norton(tmp_path)
    assert resistance == pytest.approx(1790.0, rel=1e-6)
    assert capacitance == pytest.approx(118e-15, rel=1e-6)


def test_active_drain_fails(tmp_path):
    write_point(tmp_path / "lna_output.dat", -1 / 1790.0 + 1j * OMEGA * 118e-15)
    with pytest.raises(MeasureError, match="not a passive source"):
        model.norton(tmp_path)


@pytest.mark.parametrize("outp, outm, imbalance", [(0.6, -0.5, 1.5836), (0.5, -0.6, -1.5836)])
def test_balun_gain_and_split_in_both_orders(tmp_path, outp, outm, imbalance):
    write_point(tmp_path / "balun.dat", 0.2j, outp, outm)
    gain, measured, phase_error = model.balun_gain(tmp_path)
    assert gain == pytest.approx(1.1 / (np.sqrt(2) * 0.2j), rel=1e-9)
    assert measured == pytest.approx(imbalance, abs=1e-4)
    assert phase_error == pytest.approx(0.0, abs=1e-9)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        model.balun_gain(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    (tmp_path / "lna.dat").write_text(" 5.2e9 1 0 5.2e9 0.5 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.lna_gain(tmp_path)


def test_block_file_without_5_2_ghz_fails(tmp_path):
    write(tmp_path / "lna.dat", np.array([5.0e9]), [np.array([1.0 + 0j]), np.array([2.0 + 0j])])
    with pytest.raises(MeasureError, match="no point at 5.2 GHz"):
        model.lna_gain(tmp_path)


# Cubic term of the model
@pytest.mark.parametrize("angle, sign", [(120.0, -1.0), (-120.0, -1.0), (60.0, 1.0), (180.0, -1.0)])
def test_cubic_keeps_the_magnitude(angle, sign):
    assert model.cubic_parameter(3.0 * np.exp(1j * np.radians(angle))) == pytest.approx(sign * 3.0)


# Error against the transistors
@pytest.mark.parametrize("model_db, error", [(15.5, 2.0), (19.5, 2.0), (17.01, 0.49), (17.99, 0.49),
                                             (16.99, 0.51), (18.01, 0.51)])
def test_gain_error_is_unsigned(model_db, error):
    assert model.gain_error(model_db, 17.5) == pytest.approx(error, abs=1e-9)
    assert (model.gain_error(model_db, 17.5) <= 0.5) == (error < 0.5)


def test_gain_error_of_a_missing_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model.gain_error(float("nan"), 17.5)


def test_small_signal_of_an_ideal_split(tmp_path):
    write_sparam(tmp_path, three_port(s21=0.5, s31=-0.5))
    figures = model.small_signal(tmp_path)
    assert figures["sds21_db"] == pytest.approx(20 * np.log10(np.sqrt(0.5)), abs=1e-6)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


# Either mode's file of a three-port run
def test_small_signal_reads_the_named_file(tmp_path):
    write_sparam(tmp_path, three_port(s21=0.5, s31=-0.5), lowgain=three_port(s21=0.125, s31=-0.125))
    assert model.small_signal(tmp_path)["sds21_db"] == pytest.approx(20 * np.log10(np.sqrt(0.5)), abs=1e-6)
    assert model.small_signal(tmp_path, "sparam_lowgain.dat")["sds21_db"] == pytest.approx(
        20 * np.log10(np.sqrt(0.5) / 4), abs=1e-6)


def test_small_signal_without_the_low_gain_file_fails(tmp_path):
    write_sparam(tmp_path, three_port(s21=0.5, s31=-0.5))
    (tmp_path / "sparam_lowgain.dat").unlink()
    with pytest.raises(MeasureError, match="missing file.*sparam_lowgain.dat"):
        model.small_signal(tmp_path, "sparam_lowgain.dat")


# Sds21 across the band against the transistors
BAND = (5.15e9, 5.25e9, 5.35e9)


def offsets(values, frequency=FREQUENCY):
    """Zero dB everywhere but at the band points, which take the given values in turn."""
    result = np.zeros(frequency.size)
    for target, value in zip(BAND, values):
        result[np.isclose(frequency, target, rtol=1e-9, atol=0)] = value
    return result


def band_run(directory, high=(0, 0, 0), low=(0, 0, 0), frequency=FREQUENCY, aside=0.0):
    """A run of 12 dB Sds21 in high gain and 0 dB in low gain, moved by the offsets in dB."""
    def matrix(sds21_db, values):
        sds21 = 10 ** ((sds21_db + offsets(values, frequency)) / 20)
        return three_port(s21=sds21 / np.sqrt(2), s31=-sds21 / np.sqrt(2), frequency=frequency)

    directory.mkdir()
    high_matrix = matrix(12.0, high)
    high_matrix[np.isclose(frequency, 5.2e9, rtol=1e-9, atol=0), 1, 0] *= 10 ** (aside / 20)
    write_sparam(directory, high_matrix, frequency=frequency, lowgain=matrix(0.0, low))
    return directory


def band_figures(model_directory, circuit_directory):
    figures = model.band_error(model_directory, circuit_directory)
    assert [name for name, _ in figures] == ["high_band_error_db", "lowgain_band_error_db", "band_error_db",
                                             "band_worst_ghz"]
    return dict(figures)


def test_band_error_of_known_offsets(tmp_path):
    flat = band_run(tmp_path / "model")
    circuit = band_run(tmp_path / "circuit", high=(0.1, -0.2, 0.3), low=(0.05, -0.4, 0.1), aside=3.0)
    figures = band_figures(flat, circuit)
    assert figures["high_band_error_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["lowgain_band_error_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["band_error_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["band_worst_ghz"] == pytest.approx(5.25, abs=1e-9)


# The worst point in either mode, at each frequency, with the model above or below
@pytest.mark.parametrize("worse", ["high", "low"])
@pytest.mark.parametrize("index", [0, 1, 2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_error_picks_the_worst(tmp_path, worse, index, sign):
    peak = [0.2, 0.2, 0.2]
    peak[index] = 0.3
    other = [0.25, 0.25, 0.25]
    values = {"high": peak, "low": other} if worse == "high" else {"high": other, "low": peak}
    shifted = band_run(tmp_path / "model", high=[sign * value for value in values["high"]],
                       low=[sign * value for value in values["low"]])
    figures = band_figures(shifted, band_run(tmp_path / "circuit"))
    assert figures["band_error_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["band_worst_ghz"] == pytest.approx(BAND[index] / 1e9, abs=1e-9)
    assert figures["high_band_error_db"] == pytest.approx(0.3 if worse == "high" else 0.25, abs=1e-6)
    assert figures["lowgain_band_error_db"] == pytest.approx(0.3 if worse == "low" else 0.25, abs=1e-6)


@pytest.mark.parametrize("side", ["model", "circuit"])
@pytest.mark.parametrize("missing", BAND)
def test_band_point_missing_from_either_grid_fails(tmp_path, side, missing):
    grid = FREQUENCY[~np.isclose(FREQUENCY, missing, rtol=1e-9, atol=0)]
    assert grid.size == FREQUENCY.size - 1
    runs = {name: band_run(tmp_path / name, frequency=grid if name == side else FREQUENCY)
            for name in ("model", "circuit")}
    with pytest.raises(MeasureError, match=r"%s.*no point at %.2f GHz" % (side, missing / 1e9)):
        model.band_error(runs["model"], runs["circuit"])


@pytest.mark.parametrize("side, name", [("model", "sparam.dat"), ("circuit", "sparam_lowgain.dat")])
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_band_value_not_finite_fails(tmp_path, side, name, value):
    runs = {run: band_run(tmp_path / run) for run in ("model", "circuit")}
    path = runs[side] / name
    lines = path.read_text().splitlines()
    row = int(np.argmin(np.abs(FREQUENCY - 5.35e9)))
    tokens = lines[row].split()
    tokens[10] = "%r" % value
    lines[row] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="%s line %d column 11: value .* is not finite" % (name, row + 1)):
        model.band_error(runs["model"], runs["circuit"])


def test_band_run_without_low_gain_fails(tmp_path):
    runs = {run: band_run(tmp_path / run) for run in ("model", "circuit")}
    (runs["circuit"] / "sparam_lowgain.dat").unlink()
    with pytest.raises(MeasureError, match="missing file.*circuit/sparam_lowgain.dat"):
        model.band_error(runs["model"], runs["circuit"])


# Compiled model on known parameters
CARD = [("lna_gain_db", 19.5), ("lna_phase_deg", 122.0), ("balun_gain_db", -1.8),
        ("balun_phase_deg", -152.0), ("imbalance_db", 0.4), ("phase_error_deg", -2.5)]
LOWGAIN_CARD = [("lowgain_lna_gain_db", 7.5), ("lowgain_lna_phase_deg", 140.0), ("lowgain_balun_gain_db", -1.7),
                ("lowgain_balun_phase_deg", -150.0), ("lowgain_imbalance_db", -0.6),
                ("lowgain_phase_error_deg", 3.0)]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def compiled():
    if shutil.which("ngspice") is None or not bench.OSDI.is_file():
        pytest.fail("ngspice or %s is missing; run make model first" % bench.OSDI)


def simulate(tmp_path, deck, cubic, lowgain_cubic=0.0, extra=()):
    card = model.model_card(CARD + [("cubic", cubic)] + LOWGAIN_CARD + [("lowgain_cubic", lowgain_cubic)])
    name = Path(deck).name.split(".")[0]
    bench.simulate(tmp_path, name, bench.compose(deck, [card] + list(extra)))
    return tmp_path


def output_gains(gain_db, phase_deg, imbalance_db, phase_error_deg):
    """v(outp)/E and v(outm)/E of the model's closed form."""
    differential = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg)) / np.sqrt(2)
    ratio = 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(phase_error_deg))
    return ratio * differential / (1 + ratio), -differential / (1 + ratio)


def test_model_gain_and_split(compiled, tmp_path):
    figures = model.small_signal(simulate(tmp_path, "model_sparam.spice", 0.0))
    assert figures["sds21_db"] == pytest.approx(17.7, abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(-2.5, abs=1e-3)


def test_model_intercept_of_a_cubic_at_120_degrees(compiled, tmp_path):
    cubic = 2.0 * np.exp(1j * np.radians(120.0))
    figures = dict((name, value) for name, value, _ in
                   twotone.measure(str(simulate(tmp_path, "model_twotone.spice", model.cubic_parameter(cubic)))))
    assert figures["iip3_dbm"] == pytest.approx(harmonic.intercept_dbm(abs(cubic)), abs=0.05)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=0.05)
    assert figures["tone_gain_db"] == pytest.approx(17.7, abs=0.05)


def test_failed_model_run_fails(compiled, tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench.simulate(tmp_path, "broken", bench.compose("model_sparam.spice", [".model geobal_model nomodel"]))


def test_model_low_gain_set(compiled, tmp_path):
    simulate(tmp_path, "model_sparam.spice", 0.0)
    high = model.small_signal(tmp_path)
    low = model.small_signal(tmp_path, "sparam_lowgain.dat")
    assert high["sds21_db"] == pytest.approx(17.7, abs=1e-3)
    assert low["sds21_db"] == pytest.approx(5.8, abs=1e-3)
    assert low["imbalance_db"] == pytest.approx(-0.6, abs=1e-3)
    assert low["phase_error_deg"] == pytest.approx(3.0, abs=1e-3)


# Blend of the two sets: tanh weight of 0.05 V about 0.6 V
@pytest.mark.parametrize("level, weight", [(1, 0.0), (2, 0.5), (3, 0.5 * (1 + np.tanh(1.0))), (4, 1.0)])
def test_model_blends_the_output_gains(compiled, tmp_path, level, weight):
    simulate(tmp_path, str(CASES / "model_blend.spice"), 0.0)
    frequency, (emf, outp, outm) = read(str(tmp_path / ("blend_%d.dat" % level)),
                                        ["v(emf)", "v(outp)", "v(outm)"], complex_values=True)
    high = output_gains(17.7, -30.0, 0.4, -2.5)
    low = output_gains(5.8, -10.0, -0.6, 3.0)
    for measured, high_gain, low_gain in zip((outp[0] / emf[0], outm[0] / emf[0]), high, low):
        assert measured == pytest.approx((1 - weight) * high_gain + weight * low_gain, abs=1e-6)


def test_model_intercept_in_low_gain(compiled, tmp_path):
    high = 2.0 * np.exp(1j * np.radians(120.0))
    low = 0.25 * np.exp(1j * np.radians(-60.0))
    run = simulate(tmp_path, "model_twotone.spice", model.cubic_parameter(high), model.cubic_parameter(low),
                   [bench.MODEL_LOWGAIN_LEVEL])
    figures = dict((name, value) for name, value, _ in twotone.measure(str(run)))
    assert figures["iip3_dbm"] == pytest.approx(harmonic.intercept_dbm(0.25), abs=0.05)
    assert figures["tone_gain_db"] == pytest.approx(5.8, abs=0.05)
