"""Extract ISQ and n per corner"""

import argparse
import concurrent.futures
import json
import string
import sys

import numpy

from sizing import ekv, kit

LENGTHS = (0.3, 0.4, 0.5, 0.7, 1.0, 2.0)
ASPECT = 10
FIT_LEVELS = (0.1, 30.0)
CURRENT_FLOOR = 1e-11


def device_name(device, length):
    return f"{device[0]}{str(length).replace('.', 'p')}"


def gate_sweep_deck(corner_name):
    setting = kit.corner(corner_name)
    lines = []
    vectors = []
    for device in kit.DEVICES:
        for length in LENGTHS:
            name = device_name(device, length)
            width = ASPECT * length
            if device == "nfet_01v8":
                lines.append(f"vs{name} s{name} 0 0")
                lines.append(kit.mos_line(name, "dn", "gn", f"s{name}", "0", device, width, length))
            else:
                lines.append(f"vs{name} vdd s{name} 0")
                lines.append(kit.mos_line(name, "dp", "gp", f"s{name}", "vdd", device, width, length))
            vectors.append(f"i(vs{name})")
    template = string.Template((kit.DECKS / "gate_sweep.sp").read_text())
    return template.substitute(header=kit.header(corner_name), vdd=setting["vdd"],
                               drain=round(setting["vdd"] / 2, 3),
                               devices="\n".join(lines), vectors=" ".join(vectors))


def crossing(ratio, current, start):
    """current where `ratio` first falls through 0.5 after index `start`"""
    beyond = numpy.nonzero(ratio[start:] < 0.5)[0]
    if len(beyond) == 0 or start + beyond[0] == 0:
        raise ValueError("gm*n*UT/ID never falls to 0.5 in the sweep")
    upper = start + beyond[0]
    lower = upper - 1
    fraction = (ratio[lower] - 0.5) / (ratio[lower] - ratio[upper])
    log_lower = numpy.log(current[lower])
    return float(numpy.exp(log_lower + fraction * (numpy.log(current[upper]) - log_lower)))


def fit_curve(gate, current, temp_c):
    """n and IS of the charge-based model fitted to a gate sweep

    IS is the current where gm*n*UT/ID = 0.5 (if = 8). n is the value whose
    curve best matches the measured gm/ID for if from 0.1 to 30. The
    weak-inversion plateau is returned too, but the pfet's rises well
    above the moderate-inversion value below if = 0.01, so it is not used.
    """
    gate = numpy.asarray(gate, dtype=float)
    current = numpy.abs(numpy.asarray(current, dtype=float))

    # keep the sweep from its last point under the current floor on
    below = numpy.nonzero(current <= CURRENT_FLOOR)[0]
    start = below[-1] + 1 if len(below) else 0
    gate, current = gate[start:], current[start:]
    if len(gate) < 5:
        raise ValueError("fewer than 5 points of the sweep lie above the current floor")
    gm_id = numpy.gradient(numpy.log(current), gate)
    peak = int(numpy.argmax(gm_id))
    ut = ekv.thermal_voltage(temp_c)
    plateau = 1.0 / (ut * gm_id[peak])

    # fit n over moderate inversion
    best = None
    for n in numpy.arange(1.0, 2.5, 0.002):
        ratio = gm_id * n * ut
        try:
            specific = crossing(ratio, current, peak) / 8.0
        except ValueError:
            continue
        levels = current / specific
        inside = (levels >= FIT_LEVELS[0]) & (levels <= FIT_LEVELS[1]) & (numpy.arange(len(levels)) >= peak)
        if inside.sum() < 5:
            continue
        model = 2.0 / (1.0 + numpy.sqrt(1.0 + levels[inside]))
        error = float(numpy.max(numpy.abs(ratio[inside] / model - 1.0)))
        if best is None or error < best[2]:
            best = (float(n), specific, error)
    if best is None:
        raise ValueError("no slope factor fits the sweep")
    return best + (float(plateau),)


def characterise_corner(corner_name):
    folder = kit.BUILD / "characterise" / corner_name
    kit.run(gate_sweep_deck(corner_name), folder, "gate_sweep")
    table = kit.read_table(folder / "gate_sweep.txt")
    gate = table["v-sweep"]
    temp = kit.corner(corner_name)["temp"]
    result = {}
    for device in kit.DEVICES:
        result[device] = {}
        for length in LENGTHS:
            name = device_name(device, length)
            n, specific, error, plateau = fit_curve(gate, table[f"i(vs{name})"], temp)
            result[device][str(length)] = {
                "n": n, "isq": specific / ASPECT, "fit_error": error, "n_plateau": plateau,
                "width": ASPECT * length, "length": length}
    return corner_name, result


def load():
    return kit.load_result("ekv.json", "sizing.characterise")


def lookup(parameters, corner_name, device, length):
    """n and ISQ at `length`, interpolated in 1/L between characterised lengths"""
    table = parameters[corner_name][device]
    lengths = sorted(float(key) for key in table)
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"length {length} um lies outside the characterised {lengths[0]} to {lengths[-1]} um")
    inverse = [1.0 / value for value in lengths][::-1]
    n = numpy.interp(1.0 / length, inverse, [table[str(value)]["n"] for value in lengths][::-1])
    isq = numpy.interp(1.0 / length, inverse, [table[str(value)]["isq"] for value in lengths][::-1])
    return float(n), float(isq)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    args = parser.parse_args(argv)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner_name, result in pool.map(characterise_corner, args.corners):
            print(f"characterised {corner_name}", flush=True)
            for device, rows in result.items():
                for length, row in rows.items():
                    print(f"  {device} L={length:>4} n={row['n']:.3f} (plateau {row['n_plateau']:.3f}) ISQ={row['isq'] * 1e9:8.1f} nA "
                          f"fit error {row['fit_error'] * 100:.1f} %")
            results[corner_name] = result
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    (kit.BUILD / "ekv.json").write_text(json.dumps(results, indent=1))
    print(f"wrote {kit.BUILD / 'ekv.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
