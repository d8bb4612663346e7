# Standby current and wake-up

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, error_line, parse_figures
from measure import standby
from wrdata import write

TIME = np.linspace(0.0, 56e-6, 5601)
STOP = 1e-6
WAKE = 51e-6
RUNNING_MA = [3.8, 0.8, 1.1, 0.8]
LOWGAIN_MA = [0.95, 0.8, 1.1, 0.8]
IDD_MA = 6.1
FLOOR_UA = 0.5
TAIL_UA = 40.0
TAIL_US = 10.0
NAMES = ["ild", "ilt", "ilbp", "ilbm"]


def iref_drive(time=TIME, stop=STOP, wake=WAKE, level=50e-6):
    return np.interp(time, [0.0, stop, stop + 10e-9, wake, wake + 10e-9, 1.0], [level, level, 0, 0, level, level])


def supply(time=TIME, floor_ua=FLOOR_UA, tail_ua=TAIL_UA, tail_us=TAIL_US):
    """Running current, then an exponential tail onto a floor from the stop edge, in amperes."""
    values = np.full(time.shape, IDD_MA * 1e-3)
    off = (time > STOP + 1e-12) & (time <= WAKE + 1e-12)
    values[off] = 1e-6 * (floor_ua + tail_ua * np.exp(-(time[off] - STOP) / (tail_us * 1e-6)))
    return values


def tail_ua(delay_us, floor_ua=FLOOR_UA, tail_ua=TAIL_UA, tail_us=TAIL_US):
    return floor_ua + tail_ua * np.exp(-delay_us / tail_us)


def branch(running_ma, tau, time=TIME):
    """Running current, nearly zero in standby, and an exponential rise from zero at the wake edge."""
    values = np.full(time.shape, running_ma * 1e-3)
    off = (time > STOP + 1e-12) & (time <= WAKE + 1e-12)
    values[off] = running_ma * 1e-7
    on = time > WAKE + 1e-12
    values[on] = running_ma * 1e-3 * (1 - np.exp(-(time[on] - WAKE) / tau))
    return values


def branches(taus, running=RUNNING_MA, time=TIME):
    return [branch(level, tau, time) for level, tau in zip(running, taus)]


def write_run(path, lowgain=False, taus=(50e-9,) * 4, running=None, idd=None, iref=None, lgdrive=None,
              time=TIME):
    running = (LOWGAIN_MA if lowgain else RUNNING_MA) if running is None else running
    idd = supply(time) if idd is None else idd
    iref = iref_drive(time) if iref is None else iref
    lgdrive = np.full(time.shape, 1.2 if lowgain else 0.0) if lgdrive is None else lgdrive
    currents = branches(taus, running, time) if not isinstance(taus[0], np.ndarray) else list(taus)
    return write(path, time, [lgdrive, iref, idd] + currents)


def write_both(directory, high=None, low=None):
    """Write the high-gain and the low-gain runs, each with its own keyword arguments."""
    write_run(directory / "standby.dat", **(high or {}))
    write_run(directory / "standby_lowgain.dat", lowgain=True, **(low or {}))


def figures_of(run, tmp_path, high=None, low=None):
    write_both(tmp_path, high, low)
    status, figures, errors = run(standby, tmp_path)
    assert status == 0, errors
    assert "=" not in errors
    return figures


def failure(run, tmp_path):
    status, figures, errors = run(standby, tmp_path)
    assert status != 0 and figures == {}
    return error_line(errors)


# Known tail of the supply current
def test_known_tail(run, tmp_path):
    figures = figures_of(run, tmp_path)
    for prefix in ("", "lowgain_"):
        assert figures[prefix + "standby_ua"] == pytest.approx(tail_ua(50), rel=1e-3)
        assert figures[prefix + "idd_1us_ua"] == pytest.approx(tail_ua(1), rel=1e-3)
        assert figures[prefix + "idd_5us_ua"] == pytest.approx(tail_ua(5), rel=1e-3)
        assert figures[prefix + "idd_20us_ua"] == pytest.approx(tail_ua(20), rel=1e-3)
    assert figures["standby_ua"] == pytest.approx(0.7695, abs=1e-3)


@pytest.mark.parametrize("high_floor, low_floor", [(0.3, 0.9), (0.9, 0.3)])
def test_worse_standby_current(run, tmp_path, high_floor, low_floor):
    figures = figures_of(run, tmp_path, high={"idd": supply(floor_ua=high_floor)},
                         low={"idd": supply(floor_ua=low_floor)})
    assert figures["standby_ua"] == pytest.approx(tail_ua(50, floor_ua=high_floor), rel=1e-3)
    assert figures["lowgain_standby_ua"] == pytest.approx(tail_ua(50, floor_ua=low_floor), rel=1e-3)
    assert figures["standby_worst_ua"] == pytest.approx(tail_ua(50, floor_ua=max(high_floor, low_floor)), rel=1e-3)


# Known wake-up, the slowest current in each position and the worse mode in both orders
@pytest.mark.parametrize("slow_high, slow_low", [(0, 3), (1, 2), (2, 1), (3, 0)])
@pytest.mark.parametrize("tau_high, tau_low", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_known_wake(run, tmp_path, slow_high, slow_low, tau_high, tau_low):
    taus_high = [40e-9, 50e-9, 60e-9, 70e-9]
    taus_low = [70e-9, 60e-9, 50e-9, 40e-9]
    taus_high[slow_high] = tau_high
    taus_low[slow_low] = tau_low
    figures = figures_of(run, tmp_path, high={"taus": taus_high}, low={"taus": taus_low})

    # Each current rises from zero, so it enters the 1 % band after tau ln(100)
    assert figures["wake_us"] == pytest.approx(tau_high * np.log(100) * 1e6, abs=1e-3)
    assert figures["lowgain_wake_us"] == pytest.approx(tau_low * np.log(100) * 1e6, abs=1e-3)
    assert figures["wake_worst_us"] == pytest.approx(max(tau_high, tau_low) * np.log(100) * 1e6, abs=1e-3)
    for prefix, running in (("", RUNNING_MA), ("lowgain_", LOWGAIN_MA)):
        for name, level in zip(NAMES, running):
            assert figures[prefix + name + "_ma"] == pytest.approx(level, rel=1e-4)


def test_late_excursion_counts(run, tmp_path):
    currents = branches([50e-9] * 4, LOWGAIN_MA)

    # Leave the band again on Lbm for 20 ns from 53 us, long after the first entry
    currents[3][(TIME > 52.995e-6) & (TIME < 53.025e-6)] *= 1.03
    figures = figures_of(run, tmp_path, low={"taus": currents})
    assert 2.02 < figures["lowgain_wake_us"] < 2.03
    assert figures["wake_worst_us"] == figures["lowgain_wake_us"]


# Currents that must not give a figure
@pytest.mark.parametrize("position", [0, 3])
def test_unsettled_final_window_fails(run, tmp_path, position):
    taus = [50e-9] * 4
    taus[position] = 1.5e-6
    write_both(tmp_path, high={"taus": taus})
    assert "not settled" in failure(run, tmp_path)


def test_drift_in_final_window_fails(run, tmp_path):
    currents = branches([50e-9] * 4, LOWGAIN_MA)
    currents[1] = currents[1] * (1 + 0.02 * np.clip((TIME - WAKE) / 5e-6, 0, None))
    write_both(tmp_path, low={"taus": currents})
    assert "not settled" in failure(run, tmp_path)


def test_start_in_standby_fails(run, tmp_path):
    currents = branches([50e-9] * 4)
    for current in currents:
        current[TIME <= STOP] *= 1e-4
    write_both(tmp_path, high={"taus": currents})
    assert "did not start from the running state" in failure(run, tmp_path)


def test_no_gain_step_fails(run, tmp_path):
    write_both(tmp_path, low={"running": RUNNING_MA})
    assert "no gain step" in failure(run, tmp_path)


@pytest.mark.parametrize("high, message", [
    ({"idd": -supply()}, "not a current from the supply"),
    ({"running": [3.8, -0.8, 1.1, 0.8]}, "not a current from the supply"),
])
def test_negative_current_fails(run, tmp_path, high, message):
    write_both(tmp_path, high=high)
    assert message in failure(run, tmp_path)


# Drives that do not match the bench
@pytest.mark.parametrize("iref", [
    iref_drive(stop=2e-6),
    iref_drive(stop=0.5e-6),
    iref_drive(wake=50e-6),
    iref_drive(wake=51.5e-6),
    50e-6 - iref_drive(),
    iref_drive(level=25e-6),
    iref_drive(level=100e-6),
])
def test_misplaced_iref_fails(run, tmp_path, iref):
    write_both(tmp_path, low={"iref": iref})
    assert "iref drive" in failure(run, tmp_path)


@pytest.mark.parametrize("high, low", [
    ({"lgdrive": np.full(TIME.shape, 1.2)}, None),
    (None, {"lgdrive": np.zeros(TIME.shape)}),
    (None, {"lgdrive": np.full(TIME.shape, 0.6)}),
])
def test_wrong_gain_mode_fails(run, tmp_path, high, low):
    write_both(tmp_path, high, low)
    assert "v(lgdrive)" in failure(run, tmp_path)


# Files that cannot be read
def test_short_record_fails(run, tmp_path):
    time = TIME[TIME <= 54e-6]
    write_both(tmp_path, low={"time": time, "idd": supply(time), "iref": iref_drive(time),
                              "lgdrive": np.full(time.shape, 1.2),
                              "taus": branches([50e-9] * 4, LOWGAIN_MA, time)})
    assert "record runs from 0 to 54" in failure(run, tmp_path)


@pytest.mark.parametrize("name", ["standby.dat", "standby_lowgain.dat"])
def test_missing_file_fails(run, tmp_path, name):
    write_both(tmp_path)
    (tmp_path / name).unlink()
    assert "missing file" in failure(run, tmp_path)


@pytest.mark.parametrize("name", ["standby.dat", "standby_lowgain.dat"])
@pytest.mark.parametrize("old, new, message", [
    (None, "1.0 2.0\n", "columns"),
    ("e-", "x-", "not a number"),
])
def test_garbled_file_fails(run, tmp_path, name, old, new, message):
    write_both(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    if old is None:
        lines[3000] = new
    else:
        lines[3000] = lines[3000].replace(old, new, 1)
    path.write_text("".join(lines))
    assert message in failure(run, tmp_path)


def test_command_line(tmp_path):
    write_both(tmp_path, high={"taus": [50e-9, 120e-9, 50e-9, 50e-9]}, low={"taus": [50e-9, 50e-9, 80e-9, 50e-9]})
    result = subprocess.run([sys.executable, "-m", "measure.standby", "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = set()
    for prefix in ("", "lowgain_"):
        names |= {prefix + figure for figure in ("standby_ua", "idd_1us_ua", "idd_5us_ua", "idd_20us_ua",
                                                  "wake_us")}
        names |= {prefix + name + "_ma" for name in NAMES}
    assert set(figures) == names | {"standby_worst_ua", "wake_worst_us"}
    assert figures["wake_worst_us"] == pytest.approx(0.12 * np.log(100), abs=1e-3)
    assert "high gain, wake-up 0.552" in result.stderr and "us, set by Lt" in result.stderr
    assert "low gain, wake-up 0.368" in result.stderr and "us, set by Lbp" in result.stderr
