# Gain step settling

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, error_line, parse_figures
from measure import step
from wrdata import write

TIME = np.linspace(0.0, 750e-9, 15001)
HIGH_V = 1.2
HIGH_MA = 2.0
LOW_MA = 1.0
LNA_MA = 4.0


def drive(time=TIME, up=50e-9, down=400e-9, high=HIGH_V):
    return np.interp(time, [0.0, up, up + 1e-9, down, down + 1e-9, 1.0], [0, 0, high, high, 0, 0])


def current(tau_up, tau_down, high_ma=HIGH_MA, low_ma=LOW_MA, time=TIME):
    """Exponential settling from each edge's start, in amperes."""
    values = np.full(time.shape, high_ma)
    after_up = time >= 50e-9
    values[after_up] = low_ma + (high_ma - low_ma) * np.exp(-(time[after_up] - 50e-9) / tau_up)
    start = low_ma + (high_ma - low_ma) * np.exp(-350e-9 / tau_up)
    after_down = time >= 400e-9
    values[after_down] = high_ma + (start - high_ma) * np.exp(-(time[after_down] - 400e-9) / tau_down)
    return 1e-3 * values


def lna(tau_up=2e-9, tau_down=2e-9, dip_up=0.1, dip_down=0.1, time=TIME):
    """M1's current, steady at LNA_MA but for a dip at the end of each 1 ns edge that recovers exponentially, in amperes."""
    values = np.full(time.shape, LNA_MA)
    for edge, tau, depth in ((51e-9, tau_up, dip_up), (401e-9, tau_down, dip_down)):
        after = time >= edge
        values[after] -= LNA_MA * depth * np.exp(-(time[after] - edge) / tau)
    return 1e-3 * values


def mid(time=TIME):
    """0.5 V with a 0.3 V dip at 55 ns, and a lower dip at 10 ns before the first edge."""
    return 0.5 - 0.2 * np.exp(-((time - 55e-9) / 2e-9) ** 2) - 0.4 * np.exp(-((time - 10e-9) / 1e-9) ** 2)


def write_step(directory, iload, ilna=None, lgdrive=None, vmid=None, time=TIME):
    lgdrive = drive(time) if lgdrive is None else lgdrive
    ilna = lna(time=time) if ilna is None else ilna
    vmid = mid(time) if vmid is None else vmid
    return write(directory / "step.dat", time, [lgdrive, vmid, ilna, iload])


def figures_of(run, tmp_path, iload, **others):
    write_step(tmp_path, iload, **others)
    status, figures, errors = run(step, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    return figures


def failure(run, tmp_path):
    status, figures, errors = run(step, tmp_path)
    assert status != 0 and figures == {}
    return error_line(errors)


# Known settling, the worse edge in both orders
@pytest.mark.parametrize("tau_up, tau_down", [(10e-9, 4e-9), (3e-9, 15e-9)])
def test_known_settling(run, tmp_path, tau_up, tau_down):
    figures = figures_of(run, tmp_path, current(tau_up, tau_down))

    # Up ends at 1 mA from 2 mA, so the band is 1/50 of the step; down ends at 2 mA, 1/25
    up_ns = tau_up * np.log(50) * 1e9
    down_ns = tau_down * np.log(25) * 1e9
    assert figures["settle_up_ns"] == pytest.approx(up_ns, abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(down_ns, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(max(up_ns, down_ns), abs=0.05)
    assert figures["load_settle_ns"] == pytest.approx(max(up_ns, down_ns), abs=0.05)
    assert figures["iload_high_ma"] == pytest.approx(HIGH_MA, rel=1e-4)
    assert figures["iload_low_ma"] == pytest.approx(LOW_MA, rel=1e-4)
    assert figures["mid_min_v"] == pytest.approx(0.3, abs=1e-3)

    # M1's current dips by a tenth at the end of the edge and is back in the band of its 4 mA 2 ln 5 ns later
    assert figures["lna_settle_ns"] == pytest.approx(1 + 2 * np.log(5), abs=0.05)
    assert figures["ilna_high_ma"] == pytest.approx(LNA_MA, rel=1e-4)
    assert figures["ilna_low_ma"] == pytest.approx(LNA_MA, rel=1e-4)
    assert figures["ilna_dip_pct"] == pytest.approx(10.0, abs=1e-3)


# M1's current in Ls settling later than the share in Ld, on either edge
@pytest.mark.parametrize("tau_up, tau_down", [(20e-9, 2e-9), (2e-9, 20e-9)])
def test_lna_current_settling_later(run, tmp_path, tau_up, tau_down):
    figures = figures_of(run, tmp_path, current(5e-9, 5e-9), ilna=lna(tau_up, tau_down))

    # The dip of a tenth of 4 mA leaves the 2 % band for tau ln 5 after the 1 ns edge
    up_ns = max(1e-9 + tau_up * np.log(5), 5e-9 * np.log(50)) * 1e9
    down_ns = max(1e-9 + tau_down * np.log(5), 5e-9 * np.log(25)) * 1e9
    assert figures["settle_up_ns"] == pytest.approx(up_ns, abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(down_ns, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(1 + 20 * np.log(5), abs=0.05)
    assert figures["lna_settle_ns"] == pytest.approx(1 + 20 * np.log(5), abs=0.05)
    assert figures["load_settle_ns"] == pytest.approx(5 * np.log(50), abs=0.05)


# The deeper dip of M1's current in both orders
@pytest.mark.parametrize("dip_up, dip_down", [(0.13, 0.05), (0.05, 0.13)])
def test_deeper_dip(run, tmp_path, dip_up, dip_down):
    figures = figures_of(run, tmp_path, current(5e-9, 5e-9), ilna=lna(dip_up=dip_up, dip_down=dip_down))
    assert figures["ilna_dip_pct"] == pytest.approx(13.0, abs=1e-3)


# The lowest point of mid on either edge, and none before the first
@pytest.mark.parametrize("up_v, down_v", [(0.15, 0.25), (0.25, 0.15)])
def test_mid_minimum_on_either_edge(run, tmp_path, up_v, down_v):
    vmid = (0.5 - (0.5 - up_v) * np.exp(-((TIME - 55e-9) / 2e-9) ** 2)
            - (0.5 - down_v) * np.exp(-((TIME - 405e-9) / 2e-9) ** 2)
            - 0.45 * np.exp(-((TIME - 10e-9) / 1e-9) ** 2))
    figures = figures_of(run, tmp_path, current(5e-9, 5e-9), vmid=vmid)
    assert figures["mid_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_band_is_two_percent_of_the_final_current(run, tmp_path):
    figures = figures_of(run, tmp_path, current(10e-9, 10e-9, high_ma=4.0, low_ma=1.0))
    assert figures["settle_up_ns"] == pytest.approx(10 * np.log(3 / 0.02), abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(10 * np.log(3 / 0.08), abs=0.05)


def test_late_excursion_counts(run, tmp_path):
    ilna = current(5e-9, 5e-9)

    # Leave the band again for 2 ns from 120 ns, long after the first entry
    ilna[(TIME >= 120e-9) & (TIME <= 122e-9)] *= 1.05
    figures = figures_of(run, tmp_path, ilna)
    assert 71.9 < figures["settle_up_ns"] < 72.1
    assert figures["settle_ns"] == figures["settle_up_ns"]


def test_uneven_time_steps(run, tmp_path):
    coarse = np.linspace(0, 750e-9, 2001)
    time = np.concatenate([coarse[coarse < 49.9e-9], np.linspace(50e-9, 60e-9, 501),
                           coarse[(coarse > 60.1e-9) & (coarse < 399.9e-9)], np.linspace(400e-9, 410e-9, 501),
                           coarse[coarse > 410.1e-9]])
    figures = figures_of(run, tmp_path, current(8e-9, 6e-9, time=time), ilna=lna(time=time), lgdrive=drive(time),
                         time=time)
    assert figures["settle_up_ns"] == pytest.approx(8 * np.log(50), abs=0.1)
    assert figures["settle_down_ns"] == pytest.approx(6 * np.log(25), abs=0.1)


# Currents that must not give a figure
@pytest.mark.parametrize("iload, message", [
    (current(200e-9, 5e-9), "not settled"),
    (current(5e-9, 200e-9), "not settled"),
    (current(5e-9, 5e-9) + 1e-6 * (TIME / 1e-9), "not settled"),
    (np.full(TIME.shape, 2e-3), "no gain step"),
    (current(5e-9, 5e-9, high_ma=1.0, low_ma=2.0), "no gain step"),
    (-current(5e-9, 5e-9), "not a current into the drain"),
])
def test_bad_current_fails(run, tmp_path, iload, message):
    write_step(tmp_path, iload)
    assert message in failure(run, tmp_path)


@pytest.mark.parametrize("ilna, message", [
    (lna(tau_up=200e-9), "LNA current in Ls after the up edge is not settled"),
    (lna(tau_down=200e-9), "LNA current in Ls after the down edge is not settled"),
    (-lna(), "not a current into Ls"),
])
def test_bad_lna_current_fails(run, tmp_path, ilna, message):
    write_step(tmp_path, current(5e-9, 5e-9), ilna=ilna)
    assert message in failure(run, tmp_path)


# Drives that do not match the bench
@pytest.mark.parametrize("lgdrive, message", [
    (drive(up=55e-9), "v(lgdrive)"),
    (drive(up=49e-9), "v(lgdrive)"),
    (drive(up=50.5e-9), "v(lgdrive)"),
    (drive(down=380e-9), "v(lgdrive)"),
    (HIGH_V - drive(), "v(lgdrive)"),
    (drive(high=0.3), "reaches only"),
])
def test_misplaced_edges_fail(run, tmp_path, lgdrive, message):
    write_step(tmp_path, current(5e-9, 5e-9), lgdrive=lgdrive)
    assert message in failure(run, tmp_path)


# Files that cannot be read
def test_short_record_fails(run, tmp_path):
    time = TIME[TIME <= 600e-9]
    write_step(tmp_path, current(5e-9, 5e-9, time=time), ilna=lna(time=time), lgdrive=drive(time), time=time)
    assert "record runs from 0 to 600" in failure(run, tmp_path)


def test_missing_file_fails(run, tmp_path):
    assert "missing file" in failure(run, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (None, "1.0 2.0\n", "columns"),
    ("e-", "x-", "not a number"),
])
def test_garbled_file_fails(run, tmp_path, old, new, message):
    path = write_step(tmp_path, current(5e-9, 5e-9))
    lines = path.read_text().splitlines(keepends=True)
    if old is None:
        lines[5000] = new
    else:
        lines[5000] = lines[5000].replace(old, new, 1)
    path.write_text("".join(lines))
    assert message in failure(run, tmp_path)


def test_command_line(tmp_path):
    write_step(tmp_path, current(10e-9, 4e-9))
    result = subprocess.run([sys.executable, "-m", "measure.step", "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"settle_up_ns", "settle_down_ns", "settle_ns", "lna_settle_ns", "load_settle_ns",
                            "ilna_high_ma", "ilna_low_ma", "ilna_dip_pct", "iload_high_ma", "iload_low_ma",
                            "mid_min_v"}
    assert figures["settle_ns"] == pytest.approx(10 * np.log(50), abs=0.05)
