"""Oxide stress of every MOS in a run"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

KIT_MOS = re.compile(r"^sky130_fd_pr__(nfet|pfet|special_nfet|special_pfet)\w*$")
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


# netlist reading

def logical_lines(path):
    """Yield (text, path) for each logical line, continuations joined, comments dropped."""
    try:
        raw_lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error.strerror}")
    if not raw_lines:
        raise StressError(f"netlist {path} is empty")
    joined = []
    for line in raw_lines:
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StressError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def tokens_of(line):
    """Split a card into tokens, with braces and spaces around '=' closed up."""
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


class Netlist:
    def __init__(self, project_root):
        self.project_root = Path(project_root).resolve()
        self.subckts = {}
        self.top = []
        self.globals = set(GROUND)

    def read(self, path, is_top_file):
        path = Path(path).resolve()
        lines = logical_lines(path)
        if is_top_file:
            lines = lines[1:]
        current = None
        in_control = False
        for line in lines:
            words = tokens_of(line)
            card = words[0]
            if in_control:
                in_control = card != ".endc"
                continue
            if card == ".control":
                in_control = True
            elif card in (".include", ".inc"):
                if len(words) < 2:
                    raise StressError(f"{path}: .include without a file")
                self.include(line.split(None, 1)[1].strip().strip("'\""), path.parent)
            elif card == ".subckt":
                if current is not None:
                    raise StressError(f"{path}: .subckt {words[1]} inside {current[0]}")
                if len(words) < 2:
                    raise StressError(f"{path}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = (words[1], ports, [])
            elif card == ".ends":
                if current is None:
                    raise StressError(f"{path}: .ends without .subckt")
                self.define(current, path)
                current = None
            elif card == ".global":
                self.globals.update(words[1:])
            elif card[0] in "xm":
                (current[2] if current else self.top).append(words)
        if current is not None:
            raise StressError(f"{path}: .subckt {current[0]} has no .ends")

    def include(self, name, parent_folder):
        # Kit model files lie outside the run folder and the project; their devices are known by name.
        for base in (parent_folder, self.project_root):
            candidate = (base / name).resolve()
            if candidate.is_file():
                inside = [candidate.is_relative_to(folder) for folder in (parent_folder, self.project_root)]
                if any(inside):
                    self.read(candidate, is_top_file=False)
                return
        raise StressError(f"included file {name} not found beside {parent_folder} or in {self.project_root}")

    def define(self, subckt, path):
        name, ports, cards = subckt
        if name in self.subckts and self.subckts[name] != (ports, cards):
            raise StressError(f"{path}: subcircuit {name} defined twice, differently")
        self.subckts[name] = (ports, cards)

    def devices(self):
        """Flatten to a list of (device path, model, drain, gate, source) with net names as ngspice saves them."""
        found = []
        self.expand(self.top, "", {}, found, [])
        if not found:
            raise StressError("no MOS device in the netlist")
        return found

    def expand(self, cards, prefix, port_map, found, stack):
        def net(name):
            if name in self.globals:
                return name
            return port_map.get(name, prefix + name)

        for words in cards:
            name = words[0]
            plain = [word for word in words[1:] if "=" not in word and word != "params:"]
            if name[0] == "m":
                if len(plain) < 5:
                    raise StressError(f"MOS {prefix}{name} has fewer than four terminals")
                drain, gate, source = (net(node) for node in plain[:3])
                found.append((prefix + name, plain[4], drain, gate, source))
                continue
            if len(plain) < 2:
                raise StressError(f"instance {prefix}{name} names no subcircuit")
            model, nodes = plain[-1], plain[:-1]
            if KIT_MOS.match(model):
                if len(nodes) != 4:
                    raise StressError(f"MOS {prefix}{name} has {len(nodes)} terminals, not 4")
                drain, gate, source = (net(node) for node in nodes[:3])
                found.append((prefix + name, model, drain, gate, source))
            elif model in self.subckts:
                if model in stack:
                    raise StressError(f"subcircuit {model} instantiates itself")
                ports, inner = self.subckts[model]
                if len(ports) != len(nodes):
                    raise StressError(
                        f"instance {prefix}{name} of {model} has {len(nodes)} nodes for {len(ports)} ports")
                inner_map = {port: net(node) for port, node in zip(ports, nodes)}
                self.expand(inner, f"{prefix}{name}.", inner_map, found, stack + [model])
            elif not model.startswith("sky130_fd_pr__"):
                raise StressError(f"instance {prefix}{name}: subcircuit {model} is not defined")


# waveform reading

def read_raw(path):
    """Read the first plot of an ngspice raw file, ascii or binary, as {name: array}."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read raw file {path}: {error.strerror}")
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = parse_count(header, "No. Variables", path)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"raw file {path} ends inside its variable list")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise StressError(f"raw file {path}: bad variable line {index}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            break
        if ":" not in line:
            raise StressError(f"raw file {path}: unreadable header line '{line[:40]}'")
        key, value = line.split(":", 1)
        header[key.strip()] = value.strip()
    if "real" not in header.get("Flags", "").split():
        raise StressError(f"raw file {path}: flags '{header.get('Flags')}', expected a real transient plot")
    count = parse_count(header, "No. Variables", path)
    points = parse_count(header, "No. Points", path)
    if len(names) != count or not names or names[0] != "time":
        raise StressError(f"raw file {path}: variable list does not start with time")
    if line.startswith("Binary:"):
        size = count * points * 8
        if len(data) - position < size:
            raise StressError(f"raw file {path} is truncated: {len(data) - position} of {size} bytes")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        table = read_ascii_values(data[position:].decode("ascii", errors="replace"), count, points, path)
    if not np.all(np.isfinite(table)):
        raise StressError(f"raw file {path} holds values that are not finite")
    if points < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"raw file {path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def parse_count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise StressError(f"raw file {path}: no valid '{key}'")


def read_ascii_values(text, count, points, path):
    words = text.split()
    if len(words) < points * (count + 1):
        raise StressError(f"raw file {path} is truncated: {len(words)} of {points * (count + 1)} values")
    try:
        table = np.array(words[:points * (count + 1)], dtype=float).reshape(points, count + 1)
    except ValueError:
        raise StressError(f"raw file {path} holds a value that is not a number")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"raw file {path}: point indices out of order")
    return table[:, 1:]


def node_voltage(waves, net, time_size):
    if net in GROUND:
        return np.zeros(time_size)
    for name in (f"v({net})", net):
        if name in waves:
            return waves[name]
    raise StressError(f"net {net} is not in the raw file")


# stress table

def edge_window(waves, net, span):
    """Points within span seconds after each edge of a net, at half its swing."""
    time = waves["time"]
    level = node_voltage(waves, net, time.size)
    middle = (np.max(level) + np.min(level)) / 2
    if np.max(level) - np.min(level) < 0.1:
        raise StressError(f"net {net} never moves, so no edge of it can be found")
    above = level > middle
    edges = time[1:][above[1:] != above[:-1]]
    window = np.zeros(time.size, dtype=bool)
    for edge in edges:
        window |= (time >= edge) & (time <= edge + span)
    return window, edges


def stress_table(devices, waves, start, window=None):
    time = waves["time"]
    window = (time >= start) if window is None else window & (time >= start)
    if not np.any(window):
        raise StressError(f"no point of the run lies in the counted window after {start:g} s")
    rows = []
    for path, model, drain, gate, source in devices:
        vd, vg, vs = (node_voltage(waves, net, time.size)[window] for net in (drain, gate, source))
        rows.append((path, model, np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd)), np.max(np.abs(vd - vs))))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest |VGS|, |VGD|, |VDS| of every MOS in a run")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--raw", default="stress.raw", help="raw file in the run folder")
    parser.add_argument("--netlist", default="run.sp", help="netlist in the run folder")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="first counted time, s")
    parser.add_argument("--around", metavar="NET", help="count only the span after each edge of this net")
    parser.add_argument("--span", type=float, default=1e-6, help="counted time after each edge, s")
    parser.add_argument("--discard", action="store_true", help="delete the raw file once it is read")
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise StressError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(options.dir)
        print(f"stress: reading {folder / options.netlist}", flush=True)
        netlist = Netlist(Path.cwd())
        netlist.read(folder / options.netlist, is_top_file=True)
        devices = netlist.devices()
        print(f"stress: {len(devices)} MOS devices, reading {folder / options.raw}", flush=True)
        waves = read_raw(folder / options.raw)
        # Long decks write a gigabyte or more of waves, and many run side by side.
        if options.discard:
            (folder / options.raw).unlink()
            print(f"stress: deleted {folder / options.raw} after reading it", flush=True)
        window = None
        if options.around:
            window, edges = edge_window(waves, options.around.lower(), options.span)
            listed = ", ".join(f"{edge * 1e9:.1f}" for edge in edges)
            print(f"stress: counting {options.span * 1e9:g} ns after each edge of {options.around} (ns: {listed})")
        rows = stress_table(devices, waves, options.start, window)
    except StressError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    print(f"{'device':40s} {'|VGS| V':>8s} {'|VGD| V':>8s} {'|VDS| V':>8s}")
    for path, model, vgs, vgd, vds in rows:
        print(f"{path:40s} {vgs:8.3f} {vgd:8.3f} {vds:8.3f}")
    worst = max(rows, key=lambda row: max(row[2:]))
    worst_value = max(worst[2:])
    which = ("VGS", "VGD", "VDS")[list(worst[2:]).index(worst_value)]
    print(f"worst device {worst[0]} on {which}")
    print(f"stress_v = {worst_value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
