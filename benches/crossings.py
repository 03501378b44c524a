"""Block benches at the crossings"""

import argparse
import sys
import time
from pathlib import Path

import signoff_runs as runs

SCRIPT = "benches/crossings.py"
BUILD = Path("build/crossings")
BENCHES = ["ota", "settle", "switch", "phases", "mux", "function"]

# corners that the locked file lacks: passives against transistors
CORNERS = [
    {"name": "ss_lowrc_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_highrc_hot", "process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "high"},
]

# label, corner, at setting and description
CROSSINGS = [
    ("a", "ff_hot", "vdd=1.62", "ff, R and C low, 1.62 V, 125 C"),
    ("b", "ss_cold", "vdd=1.98", "ss, R and C high, 1.98 V, -40 C"),
    ("c", "ss_lowrc_cold", None, "ss, R and C low, 1.62 V, -40 C"),
    ("d", "ff_highrc_hot", None, "ff, R and C high, 1.98 V, 125 C"),
]


def kind(row, pending):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("corners"):
        notes.append("set at " + ", ".join(row["corners"]))
    if row["name"] in pending:
        notes.append("open")
    return ", ".join(notes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, required=True)
    arguments = parser.parse_args()
    start = time.monotonic()
    config = runs.write_config(BUILD / "crehold-crossings.toml", "crehold-crossings", SCRIPT,
                               [("corner", corner) for corner in CORNERS])
    rows = {name: row for name, row in runs.load_rows(config).items() if row["figure"].split(".")[0] in BENCHES}
    pending = runs.pending_rows()
    results, netlists, misses, errors = {}, [], [], []

    # one signoff call a crossing, every bench in it
    for label, corner, at, _ in CROSSINGS:
        try:
            lines = runs.simulate(config, BENCHES, corner, BUILD / label, at=at)
            results[label], netlist = runs.read_output(lines, list(rows))
            netlists.append(runs.describe_netlist(netlist, BUILD / label))
        except runs.RunError as error:
            errors.append(f"Crossing ({label}) stopped. {error}")
            continue
        for name, result in results[label].items():
            if name not in rows:
                continue
            if "value" not in result:
                errors.append(f"{name} at ({label}) was {result['status']}. Signoff said {result['detail']}")
            elif result["status"].startswith("missed"):
                note = kind(rows[name], pending)
                misses.append(f"{name} at ({label}) is {runs.figure(result)} against {result['limit']}"
                              + (f" ({note})." if note else "."))

    # table, a column a crossing
    minutes = (time.monotonic() - start) / 60
    table = []
    for name, row in rows.items():
        line = [name, kind(row, pending), row.get("unit", "")]
        printed = [result[name]["limit"] for result in results.values() if "limit" in result.get(name, {})]
        line.append(printed[0] if printed else "")
        for label, *_ in CROSSINGS:
            result = results.get(label, {}).get(name)
            if result is None:
                line.append("not run")
            elif "value" not in result:
                line.append(result["status"])
            else:
                line.append(f"{result['value']} {result['status'].split()[0]}")
        table.append(line)
    about = ("The specification's supply and temperature ranges allow transistor and passive corners "
             "that the locked corners do not combine. Each block bench and the function bench ran once "
             "at each crossing below, and every row of those benches was judged there by signoff. "
             "Crossings (a) and (b) are the nearest locked corner with vdd changed through signoff's at "
             "setting. Crossings (c) and (d) are corners added in a configuration that the script "
             f"generates under {BUILD}, which includes {runs.CONFIG}.")
    lines = runs.opening(SCRIPT, netlists, "Block benches at the crossings", about, minutes, "crossings")
    lines += runs.markdown(["Crossing", "Corner", "Setting", "Transistors, passives, supply, temperature"],
                           [[f"({label})", corner, at or "", description] for label, corner, at, description in CROSSINGS])
    lines += [
        "",
        "## Rows",
        "",
        "Each cell gives the figure and signoff's verdict. A row that the specification sets at fewer "
        "corners is judged at every crossing all the same, and a row marked open stands in signoff/pending.",
        "",
    ]
    lines += runs.markdown(["Row", "Kind", "Unit", "Limit"] + [f"({label})" for label, *_ in CROSSINGS], table)
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["No row was missed."]
    lines += ["", "## Runs that stopped", ""]
    lines += [f"- {error}" for error in errors] or ["Every bench ran and printed every figure at every crossing."]
    arguments.table.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.table} after {minutes:.1f} minutes, {len(misses)} missed, {len(errors)} not run")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
