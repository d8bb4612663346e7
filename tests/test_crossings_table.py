# Crossings table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests" / "cases" / "crossings.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def build(tmp_path, records):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join("%s\n" % line for line in records))
    output = tmp_path / "table.rst"
    crossings_table.main([str(CONFIG), str(values), str(output)])
    return output.read_text().splitlines()


def cells(lines, row):
    start = lines.index("   * - " + row)
    return [line.strip()[2:] for line in lines[start + 1:start + 4]]


def test_values_land_under_their_crossing(tmp_path):
    lines = build(tmp_path, ["gain,high,12.5,dB,x", "gain,low,10.25,dB,x",
                             "return,low,-14,dB,x", "return,high,-9.5,dB,x"])
    assert cells(lines, "gain") == ["at least 9 dB", "10.25", "12.5"]
    assert cells(lines, "return") == ["at most -8 dB", "-14", "-9.5"]
    assert lines[-1] == "Missed: none."


@pytest.mark.parametrize("records, missed", [
    (["gain,low,8.9,dB,x", "gain,high,12,dB,x", "return,low,-14,dB,x", "return,high,-9,dB,x"], "gain at low"),
    (["gain,low,12,dB,x", "gain,high,8.9,dB,x", "return,low,-14,dB,x", "return,high,-9,dB,x"], "gain at high"),
    (["gain,low,12,dB,x", "gain,high,12,dB,x", "return,low,-7.9,dB,x", "return,high,-9,dB,x"], "return at low"),
])
def test_a_miss_is_marked(tmp_path, records, missed):
    lines = build(tmp_path, records)
    assert lines[-1] == "Missed: %s." % missed
    assert any(line.endswith("(missed)") for line in lines)


@pytest.mark.parametrize("records", [
    ["gain,low,12,dB,x", "gain,high,12,dB,x", "return,low,-14,dB,x"],
    ["gain,low,12,dB,x", "gain,high,twelve,dB,x", "return,low,-14,dB,x", "return,high,-9,dB,x"],
])
def test_missing_or_garbled_value_fails(tmp_path, records):
    with pytest.raises(SystemExit) as stop:
        build(tmp_path, records)
    assert "crossings_table:" in str(stop.value)


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace("crossings_rows.toml", "nothing.toml"))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit) as stop:
        crossings_table.main([str(config), str(values), str(tmp_path / "table.rst")])
    assert "no configuration tests/cases/nothing.toml" in str(stop.value)
