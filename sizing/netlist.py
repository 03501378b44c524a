"""SPICE subcircuit parser and composite check"""

import pathlib
import re

from sizing import ekv

MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}
COMPOSITE = re.compile(r"^\*\s*composite\s+(\S+)\s+m\s*=\s*(\S+)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}


class NetlistError(Exception):
    pass


def parse_number(text, where):
    """a size in um, bare or with a u or n suffix"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([un]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path):
    """(line number, text) with continuation lines joined"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


class Subcircuit:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.devices = []
        self.instances = []
        self.composites = []


def parse(path):
    """subcircuits of one file, keyed by lower-case name"""
    subcircuits = {}
    current = None
    first = True
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        text = line.strip()
        if first:
            first = False
            continue
        if not text:
            continue
        if text.startswith("*"):
            match = COMPOSITE.match(text)
            if match:
                if current is None:
                    raise NetlistError(f"{where}: composite declared outside a subcircuit")
                count = match.group(2)
                if not count.isdigit() or int(count) < 1:
                    raise NetlistError(f"{where}: composite {match.group(1)} has a bad unit count m={count}")
                current.composites.append((match.group(1), int(count), where))
            elif re.match(r"^\*\s*composite\b", text, re.IGNORECASE):
                raise NetlistError(f"{where}: cannot read the composite line {text!r}")
            continue
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside subcircuit {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [field for field in fields[2:] if "=" not in field]
            current = Subcircuit(fields[1].lower(), ports, where)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            continue
        if current is None:
            raise NetlistError(f"{where}: element outside a subcircuit: {text!r}")
        if not re.match(r"^[a-z]\w*$", keyword):
            raise NetlistError(f"{where}: cannot read the line {text!r}")
        if keyword[0] == "x":
            parse_instance(current, fields, where)
        elif keyword[0] in "rcvile":
            if len(fields) < 3:
                raise NetlistError(f"{where}: element with fewer than two nodes: {text!r}")
        else:
            raise NetlistError(f"{where}: unexpected element {fields[0]!r}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def parse_instance(current, fields, where):
    nodes = [field for field in fields[1:] if "=" not in field]
    settings = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: cannot read the setting {field!r}")
            settings[key.lower()] = value
    if not nodes:
        raise NetlistError(f"{where}: instance {fields[0]} names no subcircuit")
    model = nodes[-1].lower()
    if model in MOS_MODELS:
        if len(nodes) != 5:
            raise NetlistError(f"{where}: MOS {fields[0]} needs 4 nodes, has {len(nodes) - 1}")
        for key in ("w", "l"):
            if key not in settings:
                raise NetlistError(f"{where}: MOS {fields[0]} has no {key}=")
        current.devices.append({
            "name": fields[0].lower(), "drain": nodes[0], "gate": nodes[1], "source": nodes[2],
            "bulk": nodes[3], "device": MOS_MODELS[model], "model": model,
            "width": parse_number(settings["w"], where), "length": parse_number(settings["l"], where),
            "where": where})
    else:
        current.instances.append({"name": fields[0].lower(), "nodes": nodes[:-1], "cell": model, "where": where})


def check_composite(subcircuit, name, m, where):
    """(W/L)EQ of a declared composite, or NetlistError with the reason"""
    prefix = "x" + name.lower()
    units = {device["name"][len(prefix):]: device for device in subcircuit.devices
             if device["name"].startswith(prefix)
             and re.fullmatch(r"s|d\d+", device["name"][len(prefix):])}
    label = f"{where}: composite {name} m={m} in {subcircuit.name}"
    if "s" not in units:
        raise NetlistError(f"{label}: no source-side unit {prefix}s")
    drains = sorted(key for key in units if key != "s")
    expected = [f"d{index}" for index in range(1, m + 1)]
    if sorted(drains, key=lambda key: int(key[1:])) != expected:
        raise NetlistError(f"{label}: has {len(drains)} drain-side units ({', '.join(drains) or 'none'}), "
                           f"expected {prefix}d1 to {prefix}d{m}")
    source = units["s"]
    for key, unit in units.items():
        for field in ("width", "length", "device"):
            if unit[field] != source[field]:
                raise NetlistError(f"{label}: unit {unit['name']} has {field} {unit[field]}, "
                                   f"the source-side unit has {source[field]}")
        if unit["gate"] != source["gate"]:
            raise NetlistError(f"{label}: unit {unit['name']} gate {unit['gate']} is not the common gate {source['gate']}")
    first = units["d1"]
    for key in drains:
        unit = units[key]
        if unit["drain"] != first["drain"]:
            raise NetlistError(f"{label}: unit {unit['name']} drain {unit['drain']} differs from {first['drain']}")
        if unit["source"] != source["drain"]:
            raise NetlistError(f"{label}: unit {unit['name']} source {unit['source']} is not the "
                               f"source-side unit's drain {source['drain']}")
    if source["drain"] in (source["source"], first["drain"]):
        raise NetlistError(f"{label}: the middle node {source['drain']} is shorted")
    return ekv.composite_ratio(source["width"], source["length"], m)


def check_composites(subcircuits):
    """(subcircuit, name, m, W, L, (W/L)EQ) for every declared composite"""
    results = []
    for subcircuit in subcircuits.values():
        for name, m, where in subcircuit.composites:
            ratio = check_composite(subcircuit, name, m, where)
            unit = next(device for device in subcircuit.devices if device["name"] == f"x{name.lower()}s")
            results.append((subcircuit.name, name, m, unit["width"], unit["length"], ratio))
    return results


def flatten(subcircuits, top, path=""):
    """every MOS below `top` as (hierarchical path, device)"""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    found = []
    cell = subcircuits[top]
    for device in cell.devices:
        found.append((f"{path}{device['name']}", device))
    for instance in cell.instances:
        if instance["cell"] in subcircuits:
            found += flatten(subcircuits, instance["cell"], f"{path}{instance['name']}.")
    return found
