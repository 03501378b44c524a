"""Capacitance between two nets of an extracted cell"""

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


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("SIGNOFF_NETLIST is not set")
    print(f"reading {path}")
    farads = coupling(path, "ota", "inn", "out")
    print(f"cxv_ff = {farads * 1e15:.4g}")


if __name__ == "__main__":
    main()
