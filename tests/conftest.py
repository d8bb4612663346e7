# Shared fixtures

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import measure  # noqa: E402


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return figures


def error_line(errors):
    """The single error line, which must close stderr."""
    lines = errors.splitlines()
    failures = [line for line in lines if line.startswith("measure:")]
    assert len(failures) == 1 and lines[-1] == failures[0], errors
    return failures[0]


@pytest.fixture
def run(capsys):
    """Run one measurement in process and return its status, figures and stderr."""
    def call(module, directory):
        status = measure.main(module.__name__, module.measure, ["--dir", str(directory)])
        captured = capsys.readouterr()
        return status, parse_figures(captured.out), captured.err
    return call
