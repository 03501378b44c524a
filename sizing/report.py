"""Inversion level of every device in the netlists"""

import argparse
import pathlib
import re
import string
import sys

from sizing import characterise, ekv, kit, netlist

BENCHES = {"ota": "ota_op.sp", "bias": "bias_op.sp", "phasegen": "phasegen_op.sp"}
VALUE = re.compile(r"^\s*(@m\.\S+\[id\])\s*=\s*(\S+)\s*$", re.MULTILINE)


def probe(path, device):
    return f"@m.xdut.{path}.msky130_fd_pr__{device}[id]"


def operating_currents(block, devices, corner_name, root):
    """drain current of every device from an operating point of the block's bench"""
    template = string.Template((kit.DECKS / BENCHES[block]).read_text())
    probes = [probe(path, device["device"]) for path, device in devices]
    prints = "\n".join(f"print {name}" for name in probes)
    deck = template.substitute(header=kit.header(corner_name), vdd=kit.corner(corner_name)["vdd"],
                               root=root, prints=prints)
    log = kit.run(deck, kit.BUILD / "report" / corner_name, f"{block}_op")
    values = {name.lower(): float(value) for name, value in VALUE.findall(log)}
    currents = {}
    for (path, device), name in zip(devices, probes):
        if name.lower() not in values:
            raise RuntimeError(f"{block} bench at {corner_name} printed no current for {path}")
        currents[path] = abs(values[name.lower()])
    return currents


def device_row(path, device, current, parameters, corner_name):
    lengths = sorted(float(key) for key in parameters[corner_name][device["device"]])
    length = min(max(device["length"], lengths[0]), lengths[-1])
    note = "" if length == device["length"] else f" (ISQ of L={length:g})"
    n, isq = characterise.lookup(parameters, corner_name, device["device"], length)
    temp = kit.corner(corner_name)["temp"]
    level = ekv.inversion_level(current, isq, device["width"], device["length"])
    return (f"| {path} | {device['device']} | {device['width']:g} | {device['length']:g} | {current * 1e6:.3f} "
            f"| {level:.3g} | {ekv.gm_over_id(level, n, temp):.1f} | {ekv.saturation_voltage(level, temp) * 1e3:.0f} "
            f"| {ekv.transit_frequency(level, isq, n, device['length'], temp, device['device']) / 1e9:.2f} |{note}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="SPICE files (default: spice/*.spice)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-bench", action="store_true", help="check composites and sizes only")
    args = parser.parse_args(argv)
    root = kit.ROOT
    paths = [pathlib.Path(name) for name in args.netlists] or sorted((root / "spice").glob("*.spice"))
    if not paths:
        raise netlist.NetlistError(f"no netlists in {root / 'spice'}")
    parameters = None if args.no_bench else characterise.load()
    for path in paths:
        print(f"## {path}", flush=True)
        subcircuits = netlist.parse(path)
        for cell, name, m, width, length, ratio in netlist.check_composites(subcircuits):
            print(f"composite {name} in {cell}: m={m}, units {width:g}/{length:g} um, (W/L)EQ = {ratio:.2f}")
        for block, subcircuit in subcircuits.items():
            if not subcircuit.devices and not subcircuit.instances:
                continue
            devices = netlist.flatten(subcircuits, block)
            if not devices:
                continue
            if args.no_bench or block not in BENCHES:
                # switches and logic have no DC operating point to size from
                print(f"{block}: {len(devices)} devices, switches or logic with no operating-point bench, sizes only;"
                      " the switch, phases and mux benches judge them")
                for path_name, device in devices:
                    print(f"  {path_name} {device['device']} W={device['width']:g} L={device['length']:g}")
                continue
            currents = operating_currents(block, devices, args.corner, root)
            print(f"{block} at {args.corner}, currents from its operating-point bench")
            print("| Device | Type | W (um) | L (um) | ID (uA) | if | gm/ID (1/V) | VDSsat (mV) | fT (GHz) |")
            print("|---|---|---|---|---|---|---|---|---|")
            for path_name, device in devices:
                print(device_row(path_name, device, currents[path_name], parameters, args.corner))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (netlist.NetlistError, FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
