# Model curves against input power

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_curves  # noqa: E402
from benches import model as bench  # noqa: E402
from measure import MeasureError, harmonic  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_command.log"


def test_reads_the_model_figures():
    figures = model_curves.read_figures(CASE)
    assert figures["model_lna_gain_db"] == pytest.approx(19.513, abs=1e-3)
    assert figures["model_cubic"] == pytest.approx(11.4325, abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(-6.59392, abs=1e-5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        model_curves.read_figures(tmp_path / "command.log")


def test_unread_line_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(CASE.read_text() + "model_cubic 11.4\n")
    with pytest.raises(MeasureError, match="unread line"):
        model_curves.read_figures(path)


def test_twice_printed_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(CASE.read_text() + "iip3_dbm = -6\n")
    with pytest.raises(MeasureError, match="printed twice"):
        model_curves.read_figures(path)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("".join(line + "\n" for line in CASE.read_text().splitlines()
                            if not line.startswith("model_balun_gain_db")))
    with pytest.raises(MeasureError, match="model_balun_gain_db"):
        model_curves.read_figures(path)


def test_sweep_follows_the_cubic(tmp_path):
    if not bench.OSDI.is_file():
        pytest.fail("%s is missing; run make model first" % bench.OSDI)
    figures = model_curves.read_figures(CASE)
    figures["model_cubic"] = -4.0
    tones, products = model_curves.sweep(figures, tmp_path)

    # Take the slopes below the fit range, where the cubic alone acts
    low = model_curves.LEVELS_DBM < -38
    levels = model_curves.LEVELS_DBM[low]
    assert np.polyfit(levels, tones[low], 1)[0] == pytest.approx(1.0, abs=0.01)
    assert np.polyfit(levels, products[low], 1)[0] == pytest.approx(3.0, abs=0.01)
    intercept = levels + (tones[low] - products[low]) / 2
    assert intercept == pytest.approx(np.full(levels.size, harmonic.intercept_dbm(4.0)), abs=0.05)

