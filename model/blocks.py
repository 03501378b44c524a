"""Block decks and netlist figures"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402
import stress  # noqa: E402

FAILURE = re.compile(r"\berror\b|failed|aborted|timestep too small|no such (vector|variable)|unable to open|"
                     r"undefined parameter|too (few|many) parameters", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BlockError(Exception):
    pass


# deck runs

def deck_text(name, header, netlist, parameters):
    """A block deck with the run's header and netlist, and the model's parameters after its title."""
    path = DECKS / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read deck {path}: {error.strerror}")
    text = "\n".join(lines[1:]).replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    cards = [f".param {key}={value:.6g}" for key, value in parameters.items()]
    return "\n".join([lines[0], *cards, text]) + "\n"


def start_deck(name, folder, header, netlist, parameters=None, label=None):
    """Write a deck into the run folder and start ngspice on it. Returns (process, log path)."""
    label = label or name
    deck = Path(folder) / f"{label}.sp"
    log = Path(folder) / f"{label}.log"
    deck.write_text(deck_text(name, header, netlist, parameters or {}))
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    handle.close()
    return process, log


def finish_deck(process, log, expected, minutes=20):
    """Wait for a deck and return its figures, failing on any error line or missing figure."""
    try:
        code = process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BlockError(f"{log.name}: ngspice ran longer than {minutes} minutes")
    text = log.read_text(errors="replace")
    if code != 0:
        raise BlockError(f"{log.name}: ngspice exited with {code}")
    return figures(text, expected, log.name)


def run_deck(name, folder, header, netlist, expected, parameters=None, label=None):
    process, log = start_deck(name, folder, header, netlist, parameters, label)
    return finish_deck(process, log, expected)


def read_log(path, expected):
    """The figures of a deck's log left in a run folder."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"cannot read log {path}: {error.strerror}")
    return figures(text, expected, Path(path).name)


def figures(text, expected, source):
    """The 'name = number' lines of a log, checked for errors and for every expected name."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise BlockError(f"{source}: {failures[0][:160]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    missing = [name for name in expected if name not in found]
    if missing:
        raise BlockError(f"{source}: no figure {', '.join(missing)}")
    unreadable = [name for name in expected if not math.isfinite(found[name])]
    if unreadable:
        raise BlockError(f"{source}: figure {', '.join(unreadable)} is not a number")
    return {name: found[name] for name in expected}


def wrdata_columns(path, kind, least, vectors=1):
    """The sweep and each vector of an ngspice wrdata file, checked for shape and numbers.

    wrdata writes the sweep again before each vector, so every other column must agree.
    """
    width = 2 * vectors
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {kind} file {path}: {error.strerror}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BlockError(f"{kind} file {path} holds a line that is not {width} numbers")
    if table.ndim != 2 or table.shape[1] != width or len(table) < least or not np.all(np.isfinite(table)):
        raise BlockError(f"{kind} file {path} does not hold {least} or more rows of {width} numbers")
    if not np.all(table[:, 0::2] == table[:, :1]):
        raise BlockError(f"{kind} file {path} does not repeat the same sweep before each vector")
    return (table[:, 0], *(table[:, 2 * index + 1] for index in range(vectors)))


def noise_density(path):
    """Frequency and input-referred density from the OTA deck's wrdata file."""
    frequency, density = wrdata_columns(path, "noise", 20)
    if not (np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise BlockError(f"noise file {path} holds a frequency out of order or a density that is not positive")
    return frequency, density


def transfer_curve(path):
    """inn, the OTA's output current and the PMOS (inp side) and NMOS diodes' gates from the transfer deck.

    The current falls as inn rises, and both gates rise: the inp side's PMOS diode turns off
    and the NMOS diode takes the inn side's current.
    """
    voltage, current, pmos_gate, nmos_gate = wrdata_columns(path, "transfer", 20, 3)
    if not (np.all(np.diff(voltage) > 0) and current[0] > 0 > current[-1]):
        raise BlockError(f"transfer file {path} does not run from sourcing to sinking as inn rises")
    if not (pmos_gate[-1] > pmos_gate[0] and nmos_gate[-1] > nmos_gate[0]):
        raise BlockError(f"transfer file {path} does not hold the PMOS and NMOS diodes' gates, rising with inn")
    return voltage, current, pmos_gate, nmos_gate


# netlist figures

def net_capacitance(path, cell, net, excluded=()):
    """Sum of the capacitors from net to every other net of a cell, except the excluded ones."""
    try:
        body = coupling.subcircuit(stress.logical_lines(path), cell)
    except (ValueError, stress.StressError) as error:
        raise BlockError(f"{path}: {error}")
    others = set()
    for line in body[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and net in words[1:3]:
            others.update(word for word in words[1:3] if word != net)
    return sum(capacitance(path, cell, net, other) for other in sorted(others - set(excluded)))


def capacitance(path, cell, first, second):
    try:
        return coupling.coupling(path, cell, first, second)
    except (ValueError, stress.StressError) as error:
        raise BlockError(f"{path}: {error}")


def instance_size(path, instance, cell=None):
    """w and l of a named instance (in the kit's micrometres), inside a cell or at the top level of a file."""
    try:
        lines = stress.logical_lines(path)
        if cell:
            lines = coupling.subcircuit(lines, cell)
    except (ValueError, stress.StressError) as error:
        raise BlockError(f"{path}: {error}")
    for line in lines:
        words = stress.tokens_of(line)
        if words[0] == instance.lower():
            size = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return coupling.spice_number(size["w"]), coupling.spice_number(size["l"])
            except (KeyError, ValueError):
                raise BlockError(f"{path}: instance {instance} has no readable w and l")
    raise BlockError(f"{path}: no instance {instance}")
