"""Capacitance between two nets of an extracted cell"""

import argparse
import os
import re
import sys

from stress import logical_lines

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(lines, cell):
    # cut the cell's body out of the joined lines
    body = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = [line]
        elif body is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                return body
    raise ValueError(f"no complete subcircuit {cell}")


def coupling(path, cell, first, second):
    body = subcircuit(logical_lines(path), cell)
    nets = set(body[0].split()[2:])
    for line in body[1:]:
        words = line.split()
        if words and words[0][0] in "xXmMrRcC":
            nets.update(words[1:3])
    for net in (first, second):
        if net not in nets:
            raise ValueError(f"net {net} is not in {cell}")

    # sum every capacitor between the two nets
    total = 0.0
    for line in body[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1], words[2]} == {first, second}:
            total += spice_number(words[3])
    return total


def total_coupling(path, cell, net, others):
    if not others:
        raise ValueError(f"no nets given to couple with {net}")
    if net in others or len(set(others)) != len(others):
        raise ValueError(f"nets repeated in {net} against {' '.join(others)}, which would count twice")
    return sum(coupling(path, cell, net, other) for other in others)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="ota")
    parser.add_argument("--figure", nargs="+", action="append", metavar="NAME NET OTHER",
                        help="print NAME, the capacitance in fF from NET to the OTHER nets together")
    args = parser.parse_args(argv)
    if args.figure is None:
        args.figure = [["cxv_ff", "inn", "out"]]
    for figure in args.figure:
        if len(figure) < 3:
            parser.error(f"--figure {' '.join(figure)} needs a name, a net and at least one other net")
    return args


def main(argv=None):
    args = arguments(argv)
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("SIGNOFF_NETLIST is not set")
    print(f"reading {args.cell} from {path}")
    for name, net, *others in args.figure:
        farads = total_coupling(path, args.cell, net, others)
        print(f"{name} = {farads * 1e15:.4g}")


if __name__ == "__main__":
    main()
