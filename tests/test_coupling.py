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


SAMPLER = """* extracted
.subckt fliparound vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss
X0 x b sky130_fd_pr__cap_mim_m3_1 l=22.27 w=22.27
Cw0 vout x 4.8e-16
Cw1 x p1e 0.1f
Cw2 p1eb x 2e-17
Cw3 x p2 0.3f
Cw4 p1 vout 5f
Cw5 x vss 3.7f
.ends
"""


def test_phase_lines_sum(tmp_path):
    path = write(tmp_path, SAMPLER)
    phases = ["p1e", "p1eb", "p1", "p1b", "p2", "p2b"]
    assert coupling.total_coupling(path, "fliparound", "x", phases) == pytest.approx(0.42e-15)
    assert coupling.total_coupling(path, "fliparound", "x", ["vout"]) == pytest.approx(0.48e-15)


def test_repeated_or_no_nets_fail(tmp_path):
    path = write(tmp_path, SAMPLER)
    for others in ([], ["p2", "p2"], ["x", "p2"]):
        with pytest.raises(ValueError):
            coupling.total_coupling(path, "fliparound", "x", others)


def test_missing_phase_net_fails(tmp_path):
    with pytest.raises(ValueError):
        coupling.total_coupling(write(tmp_path, SAMPLER), "fliparound", "x", ["p1e", "p3"])


def test_command_prints_each_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, SAMPLER)))
    coupling.main(["--cell", "fliparound", "--figure", "x_vout_ff", "x", "vout",
                   "--figure", "phase_x_ff", "x", "p1e", "p1eb", "p1", "p1b", "p2", "p2b"])
    printed = capsys.readouterr().out
    assert "x_vout_ff = 0.48\n" in printed
    assert "phase_x_ff = 0.42\n" in printed


def test_command_defaults_to_the_ota(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, NETLIST)))
    coupling.main([])
    assert "cxv_ff = 0.65\n" in capsys.readouterr().out


def test_command_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, SAMPLER.replace("0.3f", "0.3ff?"))))
    with pytest.raises(ValueError):
        coupling.main(["--cell", "fliparound", "--figure", "phase_x_ff", "x", "p2"])


def test_command_short_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, SAMPLER)))
    with pytest.raises(SystemExit):
        coupling.main(["--cell", "fliparound", "--figure", "x_vout_ff", "x"])


def test_command_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        coupling.main([])
