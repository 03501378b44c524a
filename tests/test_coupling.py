"""Net coupling tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import coupling  # noqa: E402
import stress  # noqa: E402

NETLIST = """* extracted
.subckt ota inp inn out vbn vdd vss
X0 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
Cw1 inn out 0.4f
Cw2 out inn 2.5e-16
Cw3 inn vss 1.5e-15
Cw4 out vss 3e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def test_known_sum_in_either_order(tmp_path):
    path = write(tmp_path, NETLIST)
    assert coupling.coupling(path, "ota", "inn", "out") == pytest.approx(0.65e-15)
    assert coupling.coupling(path, "ota", "out", "inn") == pytest.approx(0.65e-15)


def test_other_pairs_are_not_counted(tmp_path):
    path = write(tmp_path, NETLIST)
    assert coupling.coupling(path, "ota", "inn", "vss") == pytest.approx(1.5e-15)
    assert coupling.coupling(path, "ota", "inp", "out") == 0.0


def test_continued_card_is_read(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw1 inn out 0.4f", "Cw1 inn\n+ out 0.4f"))
    assert coupling.coupling(path, "ota", "inn", "out") == pytest.approx(0.65e-15)


def test_suffixes():
    assert coupling.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert coupling.spice_number("3meg") == pytest.approx(3e6)
    assert coupling.spice_number("1e-15") == pytest.approx(1e-15)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        coupling.coupling(write(tmp_path, NETLIST), "bias", "inn", "out")


def test_missing_net_fails(tmp_path):
    with pytest.raises(ValueError):
        coupling.coupling(write(tmp_path, NETLIST), "ota", "inn", "x")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        coupling.coupling(write(tmp_path, NETLIST.replace("0.4f", "zero")), "ota", "inn", "out")


def test_unterminated_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        coupling.coupling(write(tmp_path, NETLIST.replace(".ends\n", "")), "ota", "inn", "out")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError):
        coupling.coupling(tmp_path / "none.spice", "ota", "inn", "out")
