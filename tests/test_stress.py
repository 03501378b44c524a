"""Tests of the oxide stress check"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stress"
NODES = ["a", "b", "xtop.xmid.n1", "vss", "vdd"]

# waveforms with a single peak on each of a, b and n1
BASE = {
    "a": [1.0] * 8 + [1.4] + [1.0] * 2,
    "b": [1.0] * 5 + [1.7] + [1.0] * 5,
    "xtop.xmid.n1": [0.2] * 2 + [0.0] + [0.2] * 8,
    "vss": [0.0] * 11,
    "vdd": [1.8] * 11,
}


def write_raw(path, waves, binary=False, names=None):
    names = names or list(waves)
    points = len(next(iter(waves.values())))
    time = np.linspace(0, 10e-9, points)
    lines = [
        "Title: * stress case",
        "Date: Thu Jan  1 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {points}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([time] + [np.asarray(waves[name], dtype=float) for name in names])
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
        return
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Lay out a project root, a run folder and a kit folder outside both."""
    root = tmp_path / "project"
    folder = root / "build" / "run"
    kit = tmp_path / "kit"
    folder.mkdir(parents=True)
    kit.mkdir()
    shutil.copytree(CASE / "spice", root / "spice")
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    (kit / "models.spice").write_text(
        "* kit\n.subckt sky130_fd_pr__nfet_01v8 d g s b\nmsky130 d g s b nmodel\n.ends\n")
    deck = (CASE / "run.sp").read_text().replace("KIT_MODELS", str(kit / "models.spice"))
    (folder / "run.sp").write_text(deck)
    monkeypatch.chdir(root)
    return folder


def rows_of(output):
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("xtop."):
            rows[fields[0]] = [float(value) for value in fields[1:]]
    return rows


def figure(output):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith("stress_v =")]
    assert len(values) == 1
    return float(values[0])


def test_known_answer(run, capsys):
    print("stress: known answer through three levels of hierarchy")
    write_raw(run / "stress.raw", BASE)
    assert stress.main(["--dir", str(run)]) == 0
    output = capsys.readouterr().out
    rows = rows_of(output)
    assert set(rows) == {"xtop.xmid.xleaf.xn", "xtop.xmid.xleaf.xp"}
    assert rows["xtop.xmid.xleaf.xn"] == pytest.approx([1.5, 0.7, 1.2], abs=1e-3)
    assert rows["xtop.xmid.xleaf.xp"] == pytest.approx([0.7, 1.4, 1.7], abs=1e-3)
    assert figure(output) == pytest.approx(1.7, abs=1e-3)
    for line in output.splitlines():
        assert line.startswith("stress_v =") or " = " not in line


def test_binary_raw(run, capsys):
    print("stress: binary raw file")
    write_raw(run / "stress.raw", BASE, binary=True)
    assert stress.main(["--dir", str(run)]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(1.7, abs=1e-3)


def test_worst_in_both_orders(run, capsys):
    print("stress: worst device listed first, then last")
    write_raw(run / "stress.raw", BASE)
    assert stress.main(["--dir", str(run)]) == 0
    output = capsys.readouterr().out
    assert "worst device xtop.xmid.xleaf.xp on VDS" in output
    assert figure(output) == pytest.approx(1.7, abs=1e-3)

    # lift vss so that the first device is the worst
    waves = dict(BASE, vss=[0.5] * 11)
    write_raw(run / "stress.raw", waves)
    assert stress.main(["--dir", str(run)]) == 0
    output = capsys.readouterr().out
    assert rows_of(output)["xtop.xmid.xleaf.xp"] == pytest.approx([0.7, 0.9, 1.2], abs=1e-3)
    assert "worst device xtop.xmid.xleaf.xn on VGS" in output
    assert figure(output) == pytest.approx(1.5, abs=1e-3)


def test_window_skips_start(run, capsys):
    print("stress: points before --from are not counted")
    write_raw(run / "stress.raw", BASE)
    assert stress.main(["--dir", str(run), "--from", "6e-9"]) == 0
    rows = rows_of(capsys.readouterr().out)
    assert rows["xtop.xmid.xleaf.xn"] == pytest.approx([0.8, 0.4, 1.2], abs=1e-3)


def test_around_edges(run, capsys):
    print("stress: only the span after each edge of a net is counted")
    waves = dict(BASE, pd=[0.0] * 7 + [1.8] * 4)
    write_raw(run / "stress.raw", waves)
    assert stress.main(["--dir", str(run), "--around", "pd", "--span", "1.5e-9"]) == 0
    output = capsys.readouterr().out
    rows = rows_of(output)
    assert rows["xtop.xmid.xleaf.xn"] == pytest.approx([0.8, 0.4, 1.2], abs=1e-3)
    assert rows["xtop.xmid.xleaf.xp"] == pytest.approx([0.4, 1.4, 1.0], abs=1e-3)
    assert figure(output) == pytest.approx(1.4, abs=1e-3)

    # a falling edge opens a second window, which holds the peak on b
    waves = dict(BASE, pd=[1.8] * 4 + [0.0] * 3 + [1.8] * 4)
    write_raw(run / "stress.raw", waves)
    assert stress.main(["--dir", str(run), "--around", "pd", "--span", "1.5e-9"]) == 0
    output = capsys.readouterr().out
    assert rows_of(output)["xtop.xmid.xleaf.xn"] == pytest.approx([1.5, 0.7, 1.2], abs=1e-3)
    assert figure(output) == pytest.approx(1.7, abs=1e-3)


def test_around_a_net_that_never_moves(run, capsys):
    print("stress: a net with no edge fails")
    write_raw(run / "stress.raw", dict(BASE, pd=[0.0] * 11))
    assert stress.main(["--dir", str(run), "--around", "pd"]) == 1
    captured = capsys.readouterr()
    assert "never moves" in captured.err
    assert "stress_v" not in captured.out


def test_discard_deletes_the_raw_after_reading(run, capsys):
    print("stress: --discard removes the raw file and still gives the figure")
    write_raw(run / "stress.raw", BASE)
    assert stress.main(["--dir", str(run), "--discard"]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(1.7, abs=1e-3)
    assert not (run / "stress.raw").exists()


def test_missing_raw(run, capsys):
    print("stress: missing raw file")
    assert stress.main(["--dir", str(run)]) == 1
    captured = capsys.readouterr()
    assert "cannot read raw file" in captured.err
    assert "stress_v" not in captured.out


def test_missing_netlist(run, capsys):
    print("stress: missing netlist")
    write_raw(run / "stress.raw", BASE)
    (run / "run.sp").unlink()
    assert stress.main(["--dir", str(run)]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


def test_missing_node(run, capsys):
    print("stress: a device terminal that the raw file lacks")
    write_raw(run / "stress.raw", {name: BASE[name] for name in NODES if name != "xtop.xmid.n1"})
    assert stress.main(["--dir", str(run)]) == 1
    assert "xtop.xmid.n1 is not in the raw file" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["truncate", "word", "header", "binary"])
def test_garbled_raw(run, capsys, damage):
    print(f"stress: garbled raw file ({damage})")
    path = run / "stress.raw"
    write_raw(path, BASE, binary=damage == "binary")
    data = path.read_bytes()
    if damage in ("truncate", "binary"):
        path.write_bytes(data[: len(data) - 200])
    elif damage == "word":
        path.write_bytes(data.replace(b"1.700000000000000e+00", b"1.7OOOOOOOOOOOOOe+00", 1))
    else:
        path.write_bytes(data.replace(b"No. Points: 11", b"No. Points: eleven"))
    assert stress.main(["--dir", str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("stress: error:")
    assert "stress_v" not in captured.out


def test_garbled_netlist(run, capsys):
    print("stress: netlist with an undefined subcircuit and one with no .ends")
    write_raw(run / "stress.raw", BASE)
    deck = (run / "run.sp").read_text()
    (run / "run.sp").write_text(deck.replace(" top\n", " tpo\n"))
    assert stress.main(["--dir", str(run)]) == 1
    assert "subcircuit tpo is not defined" in capsys.readouterr().err

    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text((run / "cells.spice").read_text().replace(".ends leaf", ""))
    assert stress.main(["--dir", str(run)]) == 1
    assert "has no .ends" in capsys.readouterr().err
