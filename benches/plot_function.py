"""Function plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stress  # noqa: E402


def main(raw_path, image_path):
    print(f"reading {raw_path}")
    waves = stress.read_raw(raw_path)
    time_us = waves["time"] * 1e6

    # draw the input and the held output above the phases
    figure, (signals, phases) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=[3, 2])
    signals.plot(time_us, waves["v(vin)"], label="vin", linewidth=1)
    signals.plot(time_us, waves["v(vout)"], label="vout", linewidth=1)
    signals.set_ylabel("V")
    signals.set_ylim(0.3, 1.5)
    signals.legend(loc="upper right")
    signals.set_title("Crehold function bench, tt, drawn blocks extracted")
    for offset, name in enumerate(["p1e", "p1", "p2"]):
        phases.plot(time_us, waves[f"v(xdut.{name})"] / 1.8 + 1.2 * offset, label=name, linewidth=1)
    phases.set_yticks([0.5, 1.7, 2.9], ["p1e", "p1", "p2"])
    phases.set_xlabel("time (us)")
    phases.set_xlim(1.5, 6.0)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_function.py RAW PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except (stress.StressError, KeyError, OSError) as error:
        sys.exit(f"plot failed: {error}")
