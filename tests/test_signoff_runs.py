"""Tests of the signoff run readers"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import signoff_runs as runs  # noqa: E402

MET = "row ota_gain, met on the schematic: 55.0371 dB (at least 55) at ff_hot vdd=1.62"
MISSED = ("row held_error_seeds, missed on the schematic: 1.2 mV (at most 1) at ss_hot sample 7; "
          "10 values from 0.05 to 1.2, 1 outside")
UNMEASURED = "row probe, not measured: 1 of 1 runs gave no value: at tt, ngspice: vector x is not available"
TAIL = "Not a sign-off. Schematic of bias, ota; runs in build/x/spec"
HEADER = "row,where,value,unit,netlist\n"


def test_met_row():
    row = runs.parse_row(MET)
    assert (row["name"], row["status"], row["value"], row["unit"]) == ("ota_gain", "met on the schematic", "55.0371", "dB")
    assert (row["limit"], row["where"], row["spread"]) == ("at least 55", "ff_hot vdd=1.62", "")


def test_missed_row_keeps_worst_seed():
    row = runs.parse_row(MISSED)
    assert row["status"].startswith("missed")
    assert (row["value"], row["where"]) == ("1.2", "ss_hot sample 7")
    assert row["spread"] == "10 values from 0.05 to 1.2, 1 outside"


def test_row_without_unit():
    row = runs.parse_row("row ota_pole_nmos, met on the schematic: 2.30082 (at least 2) at ff_hot")
    assert (row["value"], row["unit"], row["limit"]) == ("2.30082", "", "at least 2")


def test_unmeasured_row_has_no_value():
    row = runs.parse_row(UNMEASURED)
    assert row["status"] == "not measured" and "value" not in row


@pytest.mark.parametrize("line", [
    "row ota_gain met: 55 dB",
    "row ota_gain, met on the schematic: fifty dB (at least 55) at tt",
    "row ota_gain, met on the schematic: 55 dB at tt",
])
def test_garbled_row_fails(line):
    with pytest.raises(runs.RunError):
        runs.parse_row(line)


def test_output_gives_rows_and_netlist():
    rows, netlist = runs.read_output(["ota tt: gain=1", MET, TAIL], ["ota_gain"])
    assert rows["ota_gain"]["value"] == "55.0371"
    assert netlist == "Schematic of bias, ota"


def test_missing_row_fails():
    with pytest.raises(runs.RunError, match="ota_phase_margin"):
        runs.read_output([MET, TAIL], ["ota_gain", "ota_phase_margin"])


def test_missing_netlist_line_fails():
    with pytest.raises(runs.RunError):
        runs.read_output([MET], ["ota_gain"])


def test_mean_and_sigma_known_answer():
    mean, sigma = runs.mean_and_sigma([1.0, 7.0])
    assert mean == pytest.approx(4.0, rel=1e-12)
    assert sigma == pytest.approx(1.0, rel=1e-12)


def test_mean_and_sigma_negative_offset():
    mean, sigma = runs.mean_and_sigma([-10.0, -4.0])
    assert mean == pytest.approx(-7.0, rel=1e-12)
    assert sigma == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("pair", [[2.9854, 3.1223], [3.1223, 2.9854]])
def test_mean_and_sigma_either_order(pair):
    mean, sigma = runs.mean_and_sigma(pair)
    assert mean == pytest.approx(3.05385, rel=1e-9)
    assert sigma == pytest.approx(0.0228167, rel=1e-5)


@pytest.mark.parametrize("pair", [[], [3.0], [1.0, 2.0, 3.0]])
def test_mean_and_sigma_needs_a_pair(pair):
    with pytest.raises(runs.RunError):
        runs.mean_and_sigma(pair)


def test_values_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset,"ss_cold, 3sigma of 30 samples",2.98,mV,schematic\n'
                    'offset,"ss_cold, 3sigma of 30 samples",3.12,mV,schematic\n')
    values = runs.read_values(path)
    assert [value for _, value in values["offset"]] == [2.98, 3.12]


@pytest.mark.parametrize("text", [
    "",
    "name,value\noffset,3\n",
    HEADER + "offset,ss_cold,three,mV,schematic\n",
    HEADER + "offset,ss_cold,3\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(runs.RunError):
        runs.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_values(tmp_path / "values.csv")


def test_generated_config_reads_back(tmp_path):
    corner = {"name": "ss_lowrc_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"}
    row = {"name": "psrr_seeds", "figure": "psrr.rejection_db", "min": 30, "samples": 10,
           "corners": ["ff_hot"], "about": 'a "quoted" word'}
    path = runs.write_config(tmp_path / "generated.toml", "crehold-test", "tests", [("corner", corner), ("spec", row)])
    data = tomllib.loads(path.read_text())
    assert data["include"] == str(runs.CONFIG)
    assert data["corner"] == [corner] and data["spec"] == [row]


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crehold:spec:switch_stress   2.00 V at ff_hot\n\nota-layout   not drawn\n")
    assert runs.pending_rows(path) == {"switch_stress"}


def test_extracted_cells_named(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in ["ota.spice", "bias.spice", "tmux.schematic.spice"]:
        (folder / name).write_text("* netlist\n")
    phrase = runs.describe_netlist("Schematic of tmux", tmp_path)
    assert phrase == '"Schematic of tmux" (bias and ota extracted from their layout)'


def test_schematic_only_netlist(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ota.schematic.spice").write_text("* netlist\n")
    assert runs.describe_netlist("Schematic of ota", tmp_path) == '"Schematic of ota"'


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.describe_netlist("Schematic of ota", tmp_path)


def test_opening_names_script_time_and_target():
    lines = runs.opening("benches/x.py", ['"Schematic of ota"'], "Title", "About the runs.", 61.4, "x")
    assert lines[0].startswith("Generated by benches/x.py on ")
    assert lines[2:4] == ["# Title", ""]
    assert lines[4] == "About the runs. The runs took 61 minutes of wall time on 3 cores. You rebuild this file with `make x`."
