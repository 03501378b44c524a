"""Composite output conductance and Early voltage"""

import argparse
import concurrent.futures
import json
import math
import string
import sys

import numpy

from sizing import characterise, composite, ekv, kit

UNIT_CURRENT = 25e-6
PMOS_M = (3, 5, 7)
PMOS_LENGTHS = (0.3, 0.4, 0.5, 0.7, 1.0)
NMOS_M = (3,)
NMOS_LENGTHS = (1.0, 2.0)
HOT_LEVEL = 4.0
HOT_CORNERS = ("ss_hot", "ff_hot")
PAIR_LENGTH = 0.5
PAIR_LEVEL = 1.0
SWEEP = (0.2, 1.7, 0.001)
EARLY_VSD = 0.32
OUTPUT_LEVELS = (0.5, 0.9, 1.3)
GRID = 0.05


def candidate_name(device, m, length):
    return f"{device[0]}{m}l{round(length * 10):02d}"


def unit_width(parameters, device, m, length):
    """smallest unit width that keeps the composite at if <= 4 at 125 C"""
    widths = []
    for corner_name in HOT_CORNERS:
        n, isq = characterise.lookup(parameters, corner_name, device, length)
        ratio = UNIT_CURRENT / (HOT_LEVEL * isq)
        widths.append(ratio * (m + 1) / m * length)
    return math.ceil(max(widths) / GRID - 1e-9) * GRID


def pair_width(parameters):
    """pair width for if = 1 at 25 uA at tt"""
    n, isq = characterise.lookup(parameters, "tt", "nfet_01v8", PAIR_LENGTH)
    return math.ceil(ekv.width_for_level(UNIT_CURRENT, PAIR_LEVEL, isq, PAIR_LENGTH) / GRID) * GRID


def candidates(parameters):
    rows = []
    for device, ms, lengths in (("pfet_01v8", PMOS_M, PMOS_LENGTHS), ("nfet_01v8", NMOS_M, NMOS_LENGTHS)):
        for m in ms:
            for length in lengths:
                rows.append({"name": candidate_name(device, m, length), "device": device, "m": m,
                             "length": length, "width": unit_width(parameters, device, m, length)})
    return rows


def conditions(corner_name):
    """drain voltages (PMOS VSD, NMOS VDS) measured at this corner"""
    vdd = kit.corner(corner_name)["vdd"]
    pmos = sorted({EARLY_VSD} | {round(vdd - level, 3) for level in OUTPUT_LEVELS})
    nmos = list(OUTPUT_LEVELS)
    return pmos, nmos


def sweep_deck(corner_name, rows):
    setting = kit.corner(corner_name)
    lines, vectors = [], []
    for row in rows:
        name = row["name"]
        for kind in ("out", "diode"):
            label = f"{name}{kind[0]}"
            if row["device"] == "pfet_01v8":
                drain = "dp" if kind == "out" else "gp"
                lines.append(f"vs{label} vdd s{label} 0")
                lines += composite.composite_lines(label, drain, "gp", f"s{label}", "vdd", row["device"],
                                                   row["width"], row["length"], row["m"])
            else:
                drain = "dn" if kind == "out" else "gn"
                lines.append(f"vs{label} s{label} 0 0")
                lines += composite.composite_lines(label, drain, "gn", f"s{label}", "0", row["device"],
                                                   row["width"], row["length"], row["m"])
            vectors.append(f"i(vs{label})")
    pmos, nmos = conditions(corner_name)
    sweeps = []
    for index in range(max(len(pmos), len(nmos))):
        sweeps += [f"alter vdp dc={pmos[min(index, len(pmos) - 1)]}",
                   f"alter vdn dc={nmos[min(index, len(nmos) - 1)]}",
                   f"dc vctl {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                   f"wrdata sweep_{index}.txt {' '.join(vectors)}"]
    template = string.Template((kit.DECKS / "composite_sweep.sp").read_text())
    return template.substitute(header=kit.header(corner_name), vdd=setting["vdd"],
                               devices="\n".join(lines), sweeps="\n".join(sweeps))


def gate_for_current(gate, current, target):
    """gate drive where the swept |current| reaches `target`, by log interpolation"""
    current = numpy.abs(numpy.asarray(current))
    gate = numpy.asarray(gate)
    above = numpy.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"the sweep does not cross {target:.3g} A")
    upper = above[0]
    lower = upper - 1
    fraction = (math.log(target) - math.log(current[lower])) / (math.log(current[upper]) - math.log(current[lower]))
    return float(gate[lower] + fraction * (gate[upper] - gate[lower]))


def point_gate(points, row, kind):
    """gate drive of a candidate's diode (kind "diode") from the sweep"""
    for point in points:
        if point["row"] is row and point.get("kind") == kind:
            return point["gate"]
    raise KeyError(f"no {kind} drive for {row['name']}")


def ac_deck(corner_name, rows, points, pair):
    setting = kit.corner(corner_name)
    nmos = next(row for row in rows if row["device"] == "nfet_01v8" and row["length"] == NMOS_LENGTHS[0])
    lines, op_vectors, ac_vectors = [], [], []
    for index, point in enumerate(points):
        if point.get("kind") == "diode":
            continue
        row = point["row"]
        label = f"{row['name']}c{index}"
        drive = point["gate"]
        if row["device"] == "pfet_01v8":
            lines.append(f"vg{label} vdd g{label} {drive:.6f}")
            lines.append(f"vd{label} vdd d{label} {point['drain']} ac 1")
            lines += composite.composite_lines(label, f"d{label}", f"g{label}", "vdd", "vdd",
                                               row["device"], row["width"], row["length"], row["m"])
        else:
            lines.append(f"vg{label} g{label} 0 {drive:.6f}")
            lines.append(f"vd{label} d{label} 0 {point['drain']} ac 1")
            lines += composite.composite_lines(label, f"d{label}", f"g{label}", "0", "0",
                                               row["device"], row["width"], row["length"], row["m"])
        op_vectors.append(f"i(vd{label})")
        ac_vectors.append(f"i(vd{label})")

    # mirror node of each PMOS candidate, driven by a pair device
    lines.append("vpair gpair 0 0.9")
    for row in rows:
        if row["device"] != "pfet_01v8":
            continue
        name = row["name"]
        lines.append(kit.mos_line(f"{name}pair", f"m{name}", "gpair", f"t{name}", "0", "nfet_01v8",
                                  pair, PAIR_LENGTH))
        lines.append(f"it{name} t{name} 0 {UNIT_CURRENT}")
        lines.append(f"ct{name} t{name} 0 1")
        lines.append(f"iac{name} m{name} 0 dc 0 ac 1")
        lines += composite.composite_lines(f"{name}m", f"m{name}", f"m{name}", "vdd", "vdd",
                                           row["device"], row["width"], row["length"], row["m"])
        lines.append(f"vo{name} vdd o{name} {EARLY_VSD}")
        for copy in range(1, 4):
            lines += composite.composite_lines(f"{name}o{copy}", f"o{name}", f"m{name}", "vdd", "vdd",
                                               row["device"], row["width"], row["length"], row["m"])
        ac_vectors.append(f"v(m{name})")

        # NMOS mirror fed by three PMOS outputs of this candidate
        lines.append(f"vq{name} vdd q{name} {point_gate(points, row, 'diode'):.6f}")
        for copy in range(1, 4):
            lines += composite.composite_lines(f"{name}f{copy}", f"n{name}", f"q{name}", "vdd", "vdd",
                                               row["device"], row["width"], row["length"], row["m"])
            lines += composite.composite_lines(f"{name}k{copy}", f"n{name}", f"n{name}", "0", "0",
                                               nmos["device"], nmos["width"], nmos["length"], nmos["m"])
            lines += composite.composite_lines(f"{name}u{copy}", f"u{name}", f"n{name}", "0", "0",
                                               nmos["device"], nmos["width"], nmos["length"], nmos["m"])
        lines.append(f"vu{name} u{name} 0 0.9")
        lines.append(f"ian{name} n{name} 0 dc 0 ac 1")
        ac_vectors.append(f"v(n{name})")

    # pair transconductance
    lines.append(f"vgain ggain 0 0.9 ac 1")
    lines.append(kit.mos_line("gainpair", "dgain", "ggain", "tgain", "0", "nfet_01v8", pair, PAIR_LENGTH))
    lines.append(f"itgain tgain 0 {UNIT_CURRENT}")
    lines.append("ctgain tgain 0 1")
    lines.append(f"vdgain dgain 0 {round(setting['vdd'] - 1.0, 3)}")
    op_vectors.append("i(vdgain)")
    ac_vectors.append("i(vdgain)")
    template = string.Template((kit.DECKS / "composite_ac.sp").read_text())
    return template.substitute(header=kit.header(corner_name), vdd=setting["vdd"],
                               devices="\n".join(lines), op_vectors=" ".join(op_vectors),
                               ac_vectors=" ".join(ac_vectors))


def pole_frequency(frequency, response):
    """-3 dB frequency of a one-pole magnitude response"""
    magnitude = numpy.abs(numpy.asarray(response))
    limit = magnitude[0] / math.sqrt(2)
    below = numpy.nonzero(magnitude < limit)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response never falls 3 dB in the sweep")
    upper = below[0]
    lower = upper - 1
    fraction = (math.log(limit) - math.log(magnitude[lower])) / (math.log(magnitude[upper]) - math.log(magnitude[lower]))
    return float(math.exp(math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower]))))


def read_complex(path):
    """columns of an AC wrdata file as complex vectors keyed by name"""
    raw = kit.read_table(path)
    names = list(raw)
    frequency = numpy.array(raw[names[0]])
    result = {}
    for name in names[1:]:
        if name.endswith("#imag"):
            continue
        if name + "#imag" not in raw:
            raise ValueError(f"{path}: vector {name} has no imaginary part")
        result[name] = numpy.array(raw[name]) + 1j * numpy.array(raw[name + "#imag"])
    return frequency, result


def measure_corner(corner_name, parameters):
    rows = candidates(parameters)
    folder = kit.BUILD / "early" / corner_name
    kit.run(sweep_deck(corner_name, rows), folder, "composite_sweep")
    pmos, nmos = conditions(corner_name)
    sweeps = [kit.read_table(folder / f"sweep_{index}.txt") for index in range(max(len(pmos), len(nmos)))]
    points, diodes = [], {}
    for row in rows:
        name = row["name"]
        drains = pmos if row["device"] == "pfet_01v8" else nmos
        diodes[name] = gate_for_current(sweeps[0]["v-sweep"], sweeps[0][f"i(vs{name}d)"], UNIT_CURRENT)
        points.append({"row": row, "kind": "diode", "gate": diodes[name], "drain": None})
        for index, drain in enumerate(drains):
            table = sweeps[index]
            gate = gate_for_current(table["v-sweep"], table[f"i(vs{name}o)"], UNIT_CURRENT)
            points.append({"row": row, "drain": drain, "gate": gate})
    pair = pair_width(parameters)
    kit.run(ac_deck(corner_name, rows, points, pair), folder, "composite_ac")
    operating = kit.read_table(folder / "composite_op.txt")
    frequency, response = read_complex(folder / "composite_ac.txt")
    results = []
    temp = kit.corner(corner_name)["temp"]
    gain_current = abs(operating["i(vdgain)"][0])
    pair_gm = abs(response["i(vdgain)"][0].real)
    for index, point in enumerate(points):
        if point.get("kind") == "diode":
            continue
        row = point["row"]
        label = f"{row['name']}c{index}"
        current = abs(operating[f"i(vd{label})"][0])
        conductance = -response[f"i(vd{label})"][0].real
        n, isq = characterise.lookup(parameters, corner_name, row["device"], row["length"])
        level = current / (isq * composite.equivalent_ratio(row["width"], row["length"], row["m"]))
        entry = {key: row[key] for key in ("name", "device", "m", "length", "width")}
        entry.update({"corner": corner_name, "drain": point["drain"], "gate": point["gate"],
                      "current": current, "gds": conductance, "early": current / conductance,
                      "level": level, "diode_gate": diodes[row["name"]], "temp": temp,
                      "pair_gm": pair_gm, "pair_current": gain_current, "pair_width": pair,
                      "pair_length": PAIR_LENGTH})
        if row["device"] == "pfet_01v8":
            entry["mirror_pole"] = pole_frequency(frequency, response[f"v(m{row['name']})"])
            entry["nmos_pole"] = pole_frequency(frequency, response[f"v(n{row['name']})"])
        results.append(entry)
    return corner_name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    args = parser.parse_args(argv)
    parameters = characterise.load()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(measure_corner, name, parameters) for name in args.corners]
        for job in jobs:
            corner_name, rows = job.result()
            print(f"measured composites at {corner_name}: {len(rows)} points", flush=True)
            results += rows
    (kit.BUILD / "early.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {kit.BUILD / 'early.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
