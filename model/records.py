"""Long records on the model"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, held
from .blocks import ROOT, BlockError
from .equations import VCM

CONFIG = "signoff/crehold.toml"
RUNS = ROOT / "build" / "signoff" / "crehold.sim.model" / "spec" / "model"
SAMPLE_RATE = 2e6
TONE = 437.5e3
SAMPLES = 128
AMPLITUDE = 0.4
INPUTS = np.round(np.arange(0.5, 1.3001, 0.05), 3)
HOLD_TIMES = np.arange(20e-9, 230e-9, 1e-9)


def say(text):
    print(f"model records: {text}", flush=True)


# records of one corner

def range_record(blocks):
    """Held error at the end of the hold over the input range, each sample after one at vcm."""
    return np.array([held.held_error(blocks, VCM, level, 229e-9) for level in INPUTS])


def hold_record(blocks):
    """Held error against time into the hold, 1.3 V after 0.5 V and the reverse."""
    return {case: held.held_error(blocks, *case, HOLD_TIMES) for case in bench.CASES}


def sine_record(blocks):
    """Held samples of a full-scale sine, 7 cycles in 32 samples, with SINAD, HD2 and HD3 in dB."""
    times = np.arange(SAMPLES) / SAMPLE_RATE
    inputs = VCM + AMPLITUDE * np.sin(2 * math.pi * TONE * times)
    previous = np.roll(inputs, 1)
    held_values = np.array([value + held.held_error(blocks, before, value, 229e-9)
                            for before, value in zip(previous, inputs)])
    return held_values, spectrum_figures(held_values)


def spectrum_figures(values, noise_rms=0.0):
    """SINAD, HD2 and HD3 of coherently sampled values in dB, with noise_rms added as white noise."""
    cycles = round(TONE / SAMPLE_RATE * len(values))
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2 / len(values) ** 2 * 2
    signal = power[cycles]
    harmonics = [power[harmonic_bin(cycles * order, len(values))] for order in (2, 3)]
    rest = np.sum(power[1:]) - signal + noise_rms ** 2
    return {"sinad_db": 10 * math.log10(signal / rest),
            "hd2_db": 10 * math.log10(harmonics[0] / signal), "hd3_db": 10 * math.log10(harmonics[1] / signal)}


def harmonic_bin(index, length):
    """FFT bin of a harmonic, folded into the first Nyquist zone."""
    index %= length
    return min(index, length - index)


# runs

def corner_run(corner):
    """Run the model bench at a corner through signoff and read back its block figures."""
    say(f"model bench at {corner}")
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    folder = RUNS / corner
    log = folder / "command.log"
    if done.returncode != 0 or not log.is_file():
        raise BlockError(f"signoff sim of the model bench at {corner} failed: {done.stdout.strip()[-300:]}")
    text = log.read_text()
    printed = dict(re.findall(r"(?m)^(agreement_mv|agreement_150_mv|settle_ns|noise_uv|transistors_\w+_mv) = (\S+)", text))
    if len(printed) != 4 + 2 * len(bench.HOLD_TIMES):
        raise BlockError(f"{log} holds no complete set of bench figures")
    temperature = float(re.search(r"(?m)^\.temp (\S+)", (folder / "header.spice").read_text())[1])
    figures = bench.read_blocks(folder, temperature)
    coupling = bench.netlist_figures(folder / "cells.spice")
    blocks = bench.build(temperature, bench.wiring_figures(folder / "cells.spice"), coupling, figures)
    return blocks, {key: float(value) for key, value in printed.items()}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


# document and plots

def write_plots(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    paths = []

    # held error over the input range
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner, result in results.items():
        axes.plot(INPUTS, 1e3 * result["range"], marker=".", label=corner)
    axes.set(xlabel="input (V)", ylabel="held error (mV)", title="Held error at the end of the hold, model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    paths.append(folder / "model_range.png")
    figure.savefig(paths[-1])
    plt.close(figure)

    # held error against hold time, with the transistors' points from the same bench run
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for (corner, result), color in zip(results.items(), ("C0", "C1", "C2", "C3", "C4", "C5")):
        for case, style, sample in zip(bench.CASES, ("-", "--"), ("rise", "fall")):
            error = result["hold"][case]
            axes.plot(1e9 * HOLD_TIMES, 1e3 * (error - error[-1]), style, color=color,
                      label=f"{corner}, {case[1]} V after {case[0]} V")
            measured = [result["printed"][f"transistors_{sample}_{hold}_mv"] for hold in bench.HOLD_TIMES]
            axes.plot(bench.HOLD_TIMES, np.array(measured) - measured[-1], "o", color=color, markersize=4)
    axes.axhline(0.3, color="grey", linewidth=0.8)
    axes.axhline(-0.3, color="grey", linewidth=0.8)
    axes.set(xlabel="time from the falling clock (ns)", ylabel="against the end of hold (mV)", ylim=(-3, 3),
             title="Hold settling, model (lines) and transistors (dots)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    paths.append(folder / "model_settling.png")
    figure.savefig(paths[-1])
    plt.close(figure)

    # sine spectrum at the first corner
    corner, result = next(iter(results.items()))
    values = result["sine"]
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    relative = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    axes.stem(np.arange(len(relative)) * SAMPLE_RATE / len(values) / 1e3, relative, bottom=-160, basefmt=" ")
    axes.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(-160, 5),
             title=f"437.5 kHz full-scale sine, {len(values)} held samples, model at {corner}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    paths.append(folder / "model_sine.png")
    figure.savefig(paths[-1])
    plt.close(figure)
    return paths


def document(results, failures, revision, started):
    lines = [
        "# Model records",
        "",
        f"This file is generated by `make model-records` (`model/records.py`) from commit {revision}, "
        f"run on {started:%Y-%m-%d}. Each corner's block figures come from the model bench "
        "(`signoff sim signoff/crehold.toml model --corner CORNER`), which simulates the extracted OTA and "
        "bias and the schematics of the other blocks. Every figure below is the model's unless it says "
        "transistors. The settling plot puts the transistors' held error at 100, 150 and 229 ns from the "
        "same bench run beside the model's.",
        "",
        "The model predicts the held output from the block decks alone. The held error is the held output "
        "229 ns after the falling clock minus the input. The sine is full scale (0.5 to 1.3 V) at 437.5 kHz, "
        f"{SAMPLES} samples at 2 MS/s. Its SINAD counts distortion alone, and again with the model's noise "
        "estimate added as white noise.",
        "",
        "| Corner | agreement, end of hold (mV) | agreement at 150 ns (mV) | settling to 0.3 mV (ns) | "
        "held error range (mV) | SINAD (dB) | SINAD with noise (dB) | HD2 (dBc) | HD3 (dBc) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        printed, sine = result["printed"], result["spectrum"]
        lines.append(
            f"| {corner} | {printed['agreement_mv']:.3f} | {printed['agreement_150_mv']:.3f} | "
            f"{printed['settle_ns']:.0f} | {1e3 * result['range'].min():.2f} to {1e3 * result['range'].max():.2f} | "
            f"{sine['sinad_db']:.1f} | {result['noisy']['sinad_db']:.1f} | {sine['hd2_db']:.1f} | {sine['hd3_db']:.1f} |")
    lines.append("")
    if failures:
        lines.append("These corners failed and have no record:")
        lines.append("")
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
        lines.append("")
    else:
        lines.append("Every corner ran.")
        lines.append("")
    lines += ["![Held error over the input range](plots/model_range.png)", "",
              "![Hold settling](plots/model_settling.png)", "",
              "![Sine spectrum](plots/model_sine.png)", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records at the corners")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "model-records.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv)
    started = datetime.datetime.now()
    revision = commit()

    results, failures = {}, {}
    for corner in options.corners:
        try:
            blocks, printed = corner_run(corner)
            say(f"records at {corner}")
            sine, spectrum = sine_record(blocks)
            noise = held.noise(blocks)[0]
            results[corner] = {"printed": printed, "range": range_record(blocks), "hold": hold_record(blocks),
                               "sine": sine, "spectrum": spectrum,
                               "noisy": spectrum_figures(sine, noise)}
        except (BlockError, ValueError, OSError) as error:
            say(f"{corner} failed: {error}")
            failures[corner] = str(error)

    if results:
        for path in write_plots(results, options.plots):
            say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
    options.document.write_text(document(results, failures, revision, started))
    say(f"wrote {options.document}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
