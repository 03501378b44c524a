"""Tests of the sequencer flow's figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASE / name).read_text()


# routing violations
def test_route_clean():
    assert figures.route_violations(text("route_clean.json")) == (0, 0)


@pytest.mark.parametrize("name", ["route_dirty.json", "route_dirty_swapped.json"])
def test_route_counts_take_the_larger_duplicate(name):
    assert figures.route_violations(text(name)) == (3, 1)


@pytest.mark.parametrize("name", ["route_no_drc.json", "route_garbled.json"])
def test_route_missing_or_garbled_fails(name):
    with pytest.raises(figures.FigureError):
        figures.route_violations(text(name))


@pytest.mark.parametrize("metrics", ['[1, 2]', '{"detailedroute__route__drc_errors": 0}',
                                     '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
                                     '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
                                     '{"detailedroute__route__drc_errors": true, "detailedroute__antenna__violating__nets": 0}'])
def test_route_wrong_counts_fail(metrics):
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics)


# KLayout DRC markers
def test_drc_clean():
    assert figures.drc_markers(text("drc_clean.lyrdb")) == 0


def test_drc_two_markers():
    assert figures.drc_markers(text("drc_two.lyrdb")) == 2


@pytest.mark.parametrize("name", ["drc_no_items.lyrdb", "drc_garbled.lyrdb"])
def test_drc_missing_or_garbled_fails(name):
    with pytest.raises(figures.FigureError):
        figures.drc_markers(text(name))


# slack at one corner
def test_slow_corner_slacks():
    assert figures.corner_slacks(text("timing_slow.log")) == (48.2145, 0.8960)


def test_fast_corner_slacks():
    assert figures.corner_slacks(text("timing_fast.log")) == (49.4358, 0.2928)


@pytest.mark.parametrize("name", ["timing_untimed.log", "timing_infinite.log", "timing_no_hold.log", "timing_no_check.log"])
def test_untimed_or_incomplete_corner_fails(name):
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(text(name))


def test_slack_given_twice_fails():
    doubled = text("timing_slow.log") + "worst slack min 0.5\n"
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(doubled)


def test_garbled_slack_fails():
    with pytest.raises(figures.FigureError):
        figures.corner_slacks(text("timing_slow.log").replace("worst slack min 0.8960", "worst slack min 0.89.60"))


# worst over corners
@pytest.mark.parametrize("slacks", [{"slow": (48.2, 0.9), "fast": (49.4, 0.3)},
                                    {"fast": (49.4, 0.3), "slow": (48.2, 0.9)}])
def test_worst_picks_each_side_in_either_order(slacks):
    assert figures.worst(slacks) == ((48.2, "slow"), (0.3, "fast"))


@pytest.mark.parametrize("slacks", [{"slow": (-1.5, 0.9), "fast": (2.0, -0.2)},
                                    {"fast": (2.0, -0.2), "slow": (-1.5, 0.9)}])
def test_worst_keeps_negative_slack(slacks):
    assert figures.worst(slacks) == ((-1.5, "slow"), (-0.2, "fast"))


def test_no_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.worst({})


# the whole script
def test_script_prints_figures(capsys):
    code = figures.main(["--route", str(CASE / "route_dirty.json"), "--drc", str(CASE / "drc_two.lyrdb"),
                         "--timing", f"slow={CASE / 'timing_slow.log'}", f"fast={CASE / 'timing_fast.log'}"])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "violations = 6" in printed
    assert "setup_slack_ns = 48.215" in printed
    assert "hold_slack_ns = 0.293" in printed
    assert "worst setup slack at slow, worst hold slack at fast" in printed


@pytest.mark.parametrize("timing", [["slow=/nonexistent/timing.log"], ["slow"], [f"slow={CASE / 'timing_untimed.log'}"]])
def test_script_fails_without_a_timing(timing, capsys):
    code = figures.main(["--route", str(CASE / "route_clean.json"), "--drc", str(CASE / "drc_clean.lyrdb"), "--timing", *timing])
    assert code == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_script_fails_without_the_drc_report(capsys):
    code = figures.main(["--route", str(CASE / "route_clean.json"), "--drc", str(CASE / "missing.lyrdb"),
                         "--timing", f"slow={CASE / 'timing_slow.log'}"])
    assert code == 1
    assert "violations" not in capsys.readouterr().out
