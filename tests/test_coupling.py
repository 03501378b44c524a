"""Net coupling tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import coupling  # noqa: E402

NETLIST = """* extracted
.subckt ota inp inn out vbn vdd vss
X0 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
Cw1 inn out 0.4f
Cw2 out inn 2.5e-16
Cw3 inn vss 1.5e-15
Cw4 out vss 3e-15
.ends
"""


def test_known_sum_in_either_order():
    assert coupling.coupling(NETLIST, "ota", "inn", "out") == pytest.approx(0.65e-15)
    assert coupling.coupling(NETLIST, "ota", "out", "inn") == pytest.approx(0.65e-15)


def test_other_pairs_are_not_counted():
    assert coupling.coupling(NETLIST, "ota", "inn", "vss") == pytest.approx(1.5e-15)
    assert coupling.coupling(NETLIST, "ota", "inp", "out") == 0.0


def test_suffixes():
    assert coupling.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert coupling.spice_number("3meg") == pytest.approx(3e6)
    assert coupling.spice_number("1e-15") == pytest.approx(1e-15)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        coupling.coupling(NETLIST, "bias", "inn", "out")


def test_missing_net_fails():
    with pytest.raises(ValueError):
        coupling.coupling(NETLIST, "ota", "inn", "x")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        coupling.coupling(NETLIST.replace("0.4f", "zero"), "ota", "inn", "out")


def test_unterminated_cell_fails():
    with pytest.raises(ValueError):
        coupling.coupling(NETLIST.replace(".ends\n", ""), "ota", "inn", "out")
