"""Kit corners and ngspice runs"""

import json
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
DECKS = pathlib.Path(__file__).resolve().parent / "decks"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "rescap": "high"},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 125, "rescap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 125, "rescap": "low"},
}

DEVICES = ("nfet_01v8", "pfet_01v8")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}, expected one of {sorted(CORNERS)}") from None


def header(name):
    """model includes, temperature and vdd as signoff writes them"""
    setting = corner(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    combined = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"kit models not found in {combined}")
    process = setting["process"]
    rescap = setting["rescap"]
    parameter = "nom" if rescap == "typical" else rescap
    continuous = combined / "continuous"
    includes = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{parameter}.spice",
        continuous / f"parameters_cap_{parameter}.spice",
    ]
    includes += [continuous / f"models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
        combined / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines += [".option seed=1", f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines)


def mos_line(name, drain, gate, source, bulk, device, width, length):
    """kit MOS instance with junction areas of a single-finger device"""
    diffusion = 0.29
    area = diffusion * width
    perimeter = 2 * (width + diffusion)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={width:.4g} l={length:.4g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def run(deck_text, folder, name, timeout=900):
    """run one deck with ngspice in `folder` and return its log text"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    text = log.read_text() if log.exists() else ""
    failed = result.returncode != 0 or "simulation(s) aborted" in text \
        or "Error:" in text or "no such vector" in text
    if failed:
        tail = "\n".join((text + result.stderr).splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {deck}:\n{tail}")
    return text


def read_table(path):
    """columns of a wrdata file written with wr_vecnames and wr_singlescale"""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"simulation output {path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()

    # name the second column of a complex vector NAME#imag
    for position in range(1, len(names)):
        if names[position] == names[position - 1]:
            names[position] += "#imag"
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: expected {len(names)} values, got {len(fields)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if not columns or not columns[names[0]]:
        raise ValueError(f"{path} holds no data")
    return columns


def load_result(file_name, command):
    """Read a result file of build/sizing, naming the command that makes it when it is missing"""
    path = BUILD / file_name
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path} is missing: run python -m {command}") from None
