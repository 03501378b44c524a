"""Figures of the sequencer's flow run"""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# detailed router metrics that count violations
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
CHECK = re.compile(r"^check_setup begin\n(.*?)^check_setup end$", re.M | re.S)
CORNER = re.compile(r"^(\w+)=(.+)$")


class FigureError(Exception):
    """A report that is missing, garbled or incomplete."""


class Pairs(list):
    """The (key, value) pairs of one JSON object, duplicates kept."""


def route_violations(text):
    """Routing DRC errors and antenna nets from the router's metrics JSON."""
    # keep every value of a key
    # The router writes its antenna counts twice, so the larger of the two is taken.
    try:
        pairs = json.loads(text, object_pairs_hook=Pairs)
    except json.JSONDecodeError as error:
        raise FigureError(f"the router's metrics are not JSON ({error})") from None
    if not isinstance(pairs, Pairs):
        raise FigureError("the router's metrics are not a JSON object")
    counts = []
    for key in ROUTE_KEYS:
        values = [value for name, value in pairs if name == key]
        if not values or not all(type(value) is int and value >= 0 for value in values):
            raise FigureError(f"the router's metrics hold no count {key} (found {values!r})")
        counts.append(max(values))
    return tuple(counts)


def drc_markers(text):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"the DRC report is not XML ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FigureError("the DRC report has no categories or no items section")
    return len(items.findall("item"))


def corner_slacks(text):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    checked = CHECK.search(text)
    if not checked:
        raise FigureError("the timing log has no check_setup section")
    if checked[1].strip():
        raise FigureError(f"check_setup found untimed paths: {checked[1].strip()[:200]}")
    found = {}
    for side, word in SLACK.findall(text):
        if side in found:
            raise FigureError(f"the timing log gives the worst {side} slack twice")
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"the worst {side} slack {word!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"the worst {side} slack is {word}: no path is timed")
        found[side] = value
    if set(found) != {"max", "min"}:
        raise FigureError("the timing log lacks a worst max or min slack line")
    return found["max"], found["min"]


def worst(slacks):
    """(setup, corner), (hold, corner): the least of each over the corners."""
    if not slacks:
        raise FigureError("no corner was timed")
    setup = min((pair[0], corner) for corner, pair in slacks.items())
    hold = min((pair[1], corner) for corner, pair in slacks.items())
    return setup, hold


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path} ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed router metrics (5_2_route.json)")
    parser.add_argument("--drc", required=True, help="KLayout DRC database (6_drc.lyrdb)")
    parser.add_argument("--timing", required=True, nargs="+", metavar="CORNER=LOG", help="one timing log a corner")
    args = parser.parse_args(argv)
    try:
        # count violations
        drc, antenna = route_violations(read(args.route))
        markers = drc_markers(read(args.drc))
        print(f"routing DRC errors {drc}, antenna nets {antenna}, KLayout DRC markers {markers}")
        print(f"violations = {drc + antenna + markers}")

        # take the worst slack of each corner
        slacks = {}
        for given in args.timing:
            if not (named := CORNER.match(given)):
                raise FigureError(f"{given!r} is not CORNER=LOG")
            slacks[named[1]] = corner_slacks(read(named[2]))
            print(f"{named[1]}: setup slack {slacks[named[1]][0]:.3f} ns, hold slack {slacks[named[1]][1]:.3f} ns")
        (setup, setup_corner), (hold, hold_corner) = worst(slacks)
        print(f"worst setup slack at {setup_corner}, worst hold slack at {hold_corner}")
        print(f"setup_slack_ns = {setup:.3f}")
        print(f"hold_slack_ns = {hold:.3f}")
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
