"""Mismatch at the corners"""

import argparse
import sys
import time
from pathlib import Path

import signoff_runs as runs

SCRIPT = "benches/mismatch.py"
BUILD = Path("build/mismatch")
OFFSET_CORNERS = ["ss_cold", "ss_hot", "ff_hot"]
OFFSET_SAMPLES = 30
SEEDED_SAMPLES = 10

# bench, its worst corner and the rows judged there
SEEDED = [("held", "ss_hot", ["held_error", "gain_error"]), ("psrr", "ff_hot", ["psrr"])]


def seeded_config():
    # copy each locked row under a new name, with fixed-seed samples at one corner
    locked = runs.load_rows()
    tables = []
    for _, corner, names in SEEDED:
        for name in names:
            row = {key: locked[name][key] for key in ("figure", "min", "max", "unit", "about") if key in locked[name]}
            row.update(name=f"{name}_seeds", samples=SEEDED_SAMPLES, corners=[corner])
            row["reason"] = "mismatch at the worst corner of the row, outside CI"
            tables.append(("spec", row))
    return runs.write_config(BUILD / "crehold-mismatch.toml", "crehold-mismatch", SCRIPT, tables)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, required=True)
    arguments = parser.parse_args()
    start = time.monotonic()
    netlists, offsets, seeded, misses, errors = [], [], [], [], []

    # offset, locked row at the other corners
    for corner in OFFSET_CORNERS:
        out = BUILD / f"offset-{corner}"
        try:
            lines = runs.simulate(runs.CONFIG, ["offset"], corner, out, samples=OFFSET_SAMPLES)
            rows, netlist = runs.read_output(lines, ["offset"])
            row = rows["offset"]
            if "value" not in row:
                raise runs.RunError(f"Signoff said {row['status']}, {row['detail']}")
            pair = [value for _, value in runs.read_values(out / "spec" / "values.csv").get("offset", [])]
            mean, sigma = runs.mean_and_sigma(pair)
            netlists.append(runs.describe_netlist(netlist, out))
        except runs.RunError as error:
            errors.append(f"Offset at {corner} stopped. {error}")
            continue
        verdict = row["status"].split()[0]
        offsets.append([corner, OFFSET_SAMPLES, f"{mean:.4g}", f"{sigma:.4g}", f"{mean - 3 * sigma:.4g}",
                        f"{mean + 3 * sigma:.4g}", row["limit"], verdict])
        if verdict.startswith("missed"):
            misses.append(f"offset at {corner} is {runs.figure(row)} against {row['limit']} "
                          f"({row['where']}, {row['spread']}).")

    # held and psrr, seeded rows at the worst corner
    config = seeded_config()
    for bench, corner, names in SEEDED:
        expected = [f"{name}_seeds" for name in names]
        out = BUILD / f"{bench}-{corner}"
        try:
            lines = runs.simulate(config, [bench], corner, out, samples=SEEDED_SAMPLES)
            rows, netlist = runs.read_output(lines, expected)
            netlists.append(runs.describe_netlist(netlist, out))
        except runs.RunError as error:
            errors.append(f"{bench.capitalize()} at {corner} stopped. {error}")
            continue
        for name in expected:
            row = rows[name]
            if "value" not in row:
                errors.append(f"{name} at {corner} was {row['status']}. Signoff said {row['detail']}")
                continue
            seeded.append([name.removesuffix("_seeds"), corner, SEEDED_SAMPLES, runs.figure(row),
                           row["where"], row["limit"], row["status"].split()[0]])
            if row["status"].startswith("missed"):
                misses.append(f"{name.removesuffix('_seeds')} at {corner} is {runs.figure(row)} against "
                              f"{row['limit']} ({row['where']}, {row['spread']}).")

    # table
    minutes = (time.monotonic() - start) / 60
    about = ("The locked offset row is drawn at tt. Here signoff ran it with 30 fixed seeds at the other "
             "three corners, and judged mean minus and plus 3 sigma against the limit. Mean and sigma "
             "are taken back from those two figures. The held error, gain error and supply rejection rows "
             "ran with 10 fixed seeds at their worst corner, and signoff judged every seed and gives the worst.")
    lines = runs.opening(SCRIPT, netlists, "Mismatch at the corners", about, minutes, "mismatch")
    lines += ["## Offset", ""]
    lines += runs.markdown(["Corner", "Seeds", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)",
                            "Mean + 3 sigma (mV)", "Limit (mV)", "Verdict"], offsets)
    lines += ["", "## Held error, gain error and supply rejection", ""]
    lines += runs.markdown(["Row", "Corner", "Seeds", "Worst", "Where", "Limit", "Verdict"], seeded)
    lines += ["", "## Failures", ""]
    lines += [f"- {miss}" for miss in misses] or ["No row was missed."]
    if errors:
        lines += ["", "These runs gave no figure, so their rows were not judged.", ""]
        lines += [f"- {error}" for error in errors]
    arguments.table.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.table} after {minutes:.1f} minutes, {len(misses)} missed, {len(errors)} not run")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
