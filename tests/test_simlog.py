# Lines of figures in signoff sim logs

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import simlog  # noqa: E402


def test_line_with_parameters():
    parsed = simlog.parse("package slow_hot lwire=1.3n rsubstrate=5.0: mu_min=1.0579, sds21_db=-2.41", "x.log")
    assert parsed == ("package", "slow_hot", "lwire=1.3n rsubstrate=5", {"mu_min": 1.0579, "sds21_db": -2.41})


def test_line_without_parameters():
    assert simlog.parse("sparam typ: sds21_db=17.31", "x.log") == ("sparam", "typ", "", {"sds21_db": 17.31})


@pytest.mark.parametrize("line", [
    "row package_mu, met: 1.05787 (at least 1) at slow_hot",
    "Not a sign-off. Configured netlists; runs in build/package/nominal/spec",
    "sparam slow_cold mismatch: imbalance_db=-0.1..0.3(sigma 0.07)",
    "exit 0",
])
def test_other_lines_are_not_figures(line):
    assert simlog.parse(line, "x.log") is None


@pytest.mark.parametrize("line, message", [
    ("kick typ: the post of bench kick exited with 1: measure: no file", "no figures in x.log"),
    ("kick typ: decay_db=4x1", "unreadable figure 'decay_db=4x1'"),
    ("kick typ: decay_db=nan", "unreadable figure 'decay_db=nan'"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(simlog.LogError, match=message):
        simlog.parse(line, "x.log")
