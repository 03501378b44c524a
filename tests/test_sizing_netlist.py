"""Netlist parser and composite check tests"""

import pathlib
import subprocess
import sys

import pytest

from sizing import kit, netlist

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sizing"


def test_good_composites_pass():
    found = netlist.check_composites(netlist.parse(CASES / "good_composite.spice"))
    ratios = {name: (m, ratio) for cell, name, m, width, length, ratio in found}
    assert ratios["load"] == (3, pytest.approx(8 * 3 / 4))
    assert ratios["out"] == (5, pytest.approx(2 * 5 / 6))


def test_continuation_line_is_joined():
    cell = netlist.parse(CASES / "good_composite.spice")["mirror"]
    unit = next(device for device in cell.devices if device["name"] == "xouts")
    assert (unit["width"], unit["length"], unit["source"]) == (2.0, 1.0, "vdd")


@pytest.mark.parametrize("case, words", [
    ("wrong_ratio", "4 drain-side units"),
    ("unequal_units", "width"),
    ("miswired", "source mid is not"),
])
def test_bad_composite_fails(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.check_composites(netlist.parse(CASES / f"{case}.spice"))


@pytest.mark.parametrize("case, words", [
    ("garbled_value", "cannot read the value"),
    ("garbled_line", "cannot read the line"),
])
def test_garbled_netlist_fails(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.parse(CASES / f"{case}.spice")


def test_missing_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.parse(CASES / "absent.spice")


@pytest.mark.parametrize("case", ["wrong_ratio", "garbled_line", "absent"])
def test_report_exits_non_zero(case):
    result = subprocess.run([sys.executable, "-m", "sizing.report", "--no-bench", str(CASES / f"{case}.spice")],
                            cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_report_prints_equivalent_ratio():
    result = subprocess.run([sys.executable, "-m", "sizing.report", "--no-bench",
                             str(CASES / "good_composite.spice")],
                            cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "composite load in mirror: m=3, units 4/0.5 um, (W/L)EQ = 6.00" in result.stdout


def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.read_table(tmp_path / "absent.txt")


def test_garbled_simulation_output_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vs1)\n 0.0 1e-9\n 0.1\n")
    with pytest.raises(ValueError, match="expected 2 values"):
        kit.read_table(path)
    path.write_text(" v-sweep i(vs1)\n 0.0 abc\n")
    with pytest.raises(ValueError):
        kit.read_table(path)
