# Ringing after a kick

import os
import shutil

import numpy as np
import pytest

from measure import kick
from conftest import error_line
from wrdata import write

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TIME = 2e-12 * np.arange(20001)
START = 0.5e-9
RING = 5.3e9


def pulse(amplitude=1e-3, start=START):
    return np.where((TIME >= start) & (TIME < start + 20e-12), amplitude, 0.0)


def ringing(amplitude, tau, frequency=RING, offset=0.0):
    """Differential ringing from the kick on, exp(-t/tau), a growth where tau is negative."""
    after = np.clip(TIME - START, 0.0, None)
    wave = amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    return np.where(TIME > START, wave, 0.0) + offset


def write_mode(path, differential, emf=None, common=0.3, drive=None, time=TIME):
    emf = pulse() if emf is None else emf
    if drive is None:
        drive = 1.2 if path.endswith("_lowgain.dat") else 0.0
    write(path, time, [emf, drive, common + differential / 2, common - differential / 2])


def measure(run, directory, high, low=None):
    write_mode(os.path.join(directory, "kick.dat"), high)
    write_mode(os.path.join(directory, "kick_lowgain.dat"), high if low is None else low)
    status, figures, errors = run(kick, directory)
    assert status == 0, errors
    return figures


def expected_decay(tau):
    """Peak-to-peak 1 to 5 ns after the kick against the last 4 ns, from the closed form."""
    early = ringing(1.0, tau)[(TIME >= START + 1e-9) & (TIME <= START + 5e-9)]
    late = ringing(1.0, tau)[TIME >= TIME[-1] - 4e-9]
    return 20 * np.log10(np.ptp(early) / np.ptp(late))


# Known answers: a decay of 10 ns falls by 20 log e per 10 ns
@pytest.mark.parametrize("tau", [10e-9, 5e-9, -20e-9])
def test_decay_of_known_ringing(run, tmp_path, tau):
    figures = measure(run, tmp_path, ringing(2e-3, tau))
    assert figures["decay_db"] == pytest.approx(expected_decay(tau), abs=0.02)
    span = (TIME[-1] - 2e-9) - (START + 3e-9)
    assert figures["decay_db"] == pytest.approx(20 * np.log10(np.e) * span / tau, rel=0.05)
    assert figures["ring_ghz"] == pytest.approx(5.3, abs=0.03)


def test_growth_reads_negative(run, tmp_path):
    figures = measure(run, tmp_path, ringing(1e-4, -10e-9))
    assert figures["decay_db"] < -25
    assert figures["late_pp_mv"] > figures["early_pp_mv"]


def test_amplitudes(run, tmp_path):
    figures = measure(run, tmp_path, ringing(2e-3, 1.0))
    assert figures["early_pp_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["late_pp_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["decay_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("frequency", [0.95e9, 13.5e9])
def test_ring_frequency(run, tmp_path, frequency):
    figures = measure(run, tmp_path, ringing(1e-3, 20e-9, frequency))
    assert figures["ring_ghz"] == pytest.approx(frequency / 1e9, abs=0.03)


def test_ring_frequency_of_a_ringing_that_dies_early(run, tmp_path):
    drift = 1e-10 * np.sin(2 * np.pi * 3e6 * TIME)
    figures = measure(run, tmp_path, ringing(1e-3, 0.7e-9) + drift)
    assert figures["ring_ghz"] == pytest.approx(5.3, abs=0.05)
    assert figures["decay_db"] > 100


def test_output_level_before_the_kick_is_removed(run, tmp_path):
    figures = measure(run, tmp_path, ringing(1e-3, 10e-9, offset=0.05))
    assert figures["decay_db"] == pytest.approx(expected_decay(10e-9), abs=0.02)


def test_common_mode_is_not_ringing(run, tmp_path):
    write_mode(os.path.join(tmp_path, "kick.dat"), ringing(1e-3, 10e-9), common=0.3 + ringing(1.0, -5e-9))
    write_mode(os.path.join(tmp_path, "kick_lowgain.dat"), ringing(1e-3, 10e-9))
    status, figures, errors = run(kick, tmp_path)
    assert status == 0, errors
    assert figures["decay_db"] == pytest.approx(expected_decay(10e-9), abs=0.02)


# The lesser decay of both modes, in both orders
@pytest.mark.parametrize("high, low", [(5e-9, 20e-9), (20e-9, 5e-9)])
def test_worst_of_both_modes(run, tmp_path, high, low):
    figures = measure(run, tmp_path, ringing(1e-3, high), ringing(1e-3, low))
    assert figures["decay_db"] == pytest.approx(expected_decay(high), abs=0.02)
    assert figures["lowgain_decay_db"] == pytest.approx(expected_decay(low), abs=0.02)
    assert figures["decay_worst_db"] == pytest.approx(expected_decay(20e-9), abs=0.02)


# Runs that do not show a kick, or end early, or cannot be read
@pytest.mark.parametrize("emf, message", [
    (np.zeros(TIME.size), "source EMF peaks"),
    (pulse(amplitude=5e-3), "source EMF peaks"),
    (pulse(start=0.0), "already kicked"),
])
def test_bad_kick_fails(run, tmp_path, emf, message):
    write_mode(os.path.join(tmp_path, "kick.dat"), ringing(1e-3, 10e-9), emf=emf)
    write_mode(os.path.join(tmp_path, "kick_lowgain.dat"), ringing(1e-3, 10e-9))
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    assert message in error_line(errors)


def test_quiet_output_fails(run, tmp_path):
    write_mode(os.path.join(tmp_path, "kick.dat"), np.zeros(TIME.size))
    write_mode(os.path.join(tmp_path, "kick_lowgain.dat"), ringing(1e-3, 10e-9))
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    assert "does not move" in error_line(errors)


def test_record_after_power_up(run, tmp_path):
    for name in ("kick.dat", "kick_lowgain.dat"):
        write_mode(os.path.join(tmp_path, name), ringing(1e-3, 10e-9), time=TIME + 1.49e-6)
    status, figures, errors = run(kick, tmp_path)
    assert status == 0, errors
    assert figures["decay_db"] == pytest.approx(expected_decay(10e-9), abs=0.02)


# A mode that never switched
@pytest.mark.parametrize("name, drive, message", [
    ("kick_lowgain.dat", 0.0, "falls to"),
    ("kick.dat", 1.2, "reaches"),
])
def test_mode_not_held_fails(run, tmp_path, name, drive, message):
    for mode in ("kick.dat", "kick_lowgain.dat"):
        write_mode(os.path.join(tmp_path, mode), ringing(1e-3, 10e-9), drive=drive if mode == name else None)
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    assert message in error_line(errors) and name in error_line(errors)


def test_short_record_fails(run, tmp_path):
    keep = TIME <= 30e-9
    for name in ("kick.dat", "kick_lowgain.dat"):
        differential = ringing(1e-3, 10e-9)[keep]
        write_mode(os.path.join(tmp_path, name), differential, emf=pulse()[keep], time=TIME[keep])
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    assert "after the kick" in error_line(errors)


@pytest.mark.parametrize("case", ["garbled.dat", "empty.dat", "nan_value.dat"])
def test_garbled_input_fails(run, tmp_path, case):
    write_mode(os.path.join(tmp_path, "kick.dat"), ringing(1e-3, 10e-9))
    shutil.copy(os.path.join(CASES, case), os.path.join(tmp_path, "kick_lowgain.dat"))
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    error_line(errors)


def test_missing_mode_fails(run, tmp_path):
    write_mode(os.path.join(tmp_path, "kick.dat"), ringing(1e-3, 10e-9))
    status, figures, errors = run(kick, tmp_path)
    assert status != 0 and figures == {}
    assert "missing file" in error_line(errors)
