"""Model against transistors at one corner"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks as decks
from . import equations, held
from .blocks import ROOT, BlockError
from .equations import BOLTZMANN, VCM
from .held import LEVELS, Blocks

CASES = ((0.5, 1.3), (1.3, 0.5))
HOLD_TIMES = (100, 150, 229)

RON = ["open_b_ff", "ron_05_ohm", "ron_09_ohm", "ron_13_ohm"]
SWITCH = ["reset_ns", "acquire_ns", "sample_ns", "flip_ns", "window_fc", "x_move_mv", "vout_flip_v", "cc_flip_v",
          "b_flip_v"]
BIAS = ["vbn_v", "tail_ua"]
OTA = ([f"gain_{level}_db" for level in ("05", "09", "13")]
       + [f"{kind}_{level}_ua" for kind in ("source", "sink") for level in ("05", "09", "13")]
       + [f"hold_{kind}_{level}_{unit}" for kind, unit in (("fc", "mhz"), ("pm", "deg")) for level in ("05", "09", "13")]
       + ["pmos_pole_mhz", "nmos_pole_mhz", "load_pf", "zero_mhz", "cc_pf", "gm_us", "inn_ff", "cs_pf",
          "track_fc_mhz", "track_pm_deg", "noise_points", "resistor_ohm", "resistor_density", "nmos_node_mhz",
          "composite_mhz"])
TRANSFER = ["transfer_points"]
CIRCUIT = [f"{sample}_{hold}_mv" for hold in HOLD_TIMES for sample in ("rise", "fall")]


def say(text):
    print(f"model bench: {text}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set, so run the bench through signoff")
    return {name: os.environ[name] for name in names}


def wiring_figures(netlist):
    """Cs units, the sampler's extracted wiring on X and B, and the top level's estimates.

    The one-switch decks count each switch's own wiring at its b terminal in open_b_ff, so
    that part is taken out of the sampler's X and B.
    """
    fliparound = ROOT / "spice" / "fliparound.spice"
    top = ROOT / "spice" / "crehold.spice"
    units = [decks.instance_size(fliparound, name, "fliparound") for name in ("xcs1", "xcs2")]
    if units[0] != units[1]:
        raise BlockError(f"{fliparound}: the decks place two equal Cs units, but xcs1 and xcs2 differ")
    cs_w, cs_l = units[0]
    dac_w, dac_l = decks.instance_size(ROOT / "benches" / "fixture.inc", "xdac")
    sampler = sampler_wiring(netlist)
    return {
        "cs_w": cs_w, "cs_l": cs_l, "dac_w": dac_w, "dac_l": dac_l,
        "cxb_wire": sampler["cxb"],
        "cx_wire": sampler["cx"] + decks.capacitance(top, "crehold", "x", "vss"),
        "cb_wire": sampler["cb"],
        "cvout_wire": decks.capacitance(top, "crehold", "vout", "vss"),
    }


def sampler_wiring(netlist):
    """Wiring of the extracted sampler between Cs's plates, and from X and B to the rest."""
    switch_b = decks.net_capacitance(netlist, "bootsw", "b", excluded=("a",))
    return {"cxb": decks.capacitance(netlist, "fliparound", "x", "b"),
            "cx": decks.net_capacitance(netlist, "fliparound", "x", excluded=("vout", "b")) - switch_b,
            "cb": decks.net_capacitance(netlist, "fliparound", "b", excluded=("x", "vin", "vout")) - 2 * switch_b}


def netlist_figures(netlist):
    """X-to-vout coupling in the extracted OTA and sampler, and X's wiring in the OTA."""
    return {"cxv": decks.capacitance(netlist, "ota", "inn", "out") + decks.capacitance(netlist, "fliparound", "x", "vout"),
            "inn_wiring": decks.net_capacitance(netlist, "ota", "inn", excluded=("out",))}


def switch_label(previous, level):
    return f"switch_{previous:g}_{level:g}".replace(".", "")


def run_blocks(folder, header, netlist, wiring, cases=CASES):
    """Run the bootsw, bias and OTA decks in order, each feeding the next, and leave their logs in the folder."""
    say("bootsw resistance and open capacitance")
    ron = decks.run_deck("ron", folder, header, netlist, RON)

    for previous, level in cases:
        say(f"reset switch opening, {level} V after {previous} V")
        parameters = {key: wiring[key] for key in ("cs_w", "cs_l", "dac_w", "dac_l", "cxb_wire", "cx_wire", "cb_wire", "cvout_wire")}
        parameters |= {"previous": previous, "input": level}
        decks.run_deck("switch", folder, header, netlist, SWITCH, parameters, switch_label(previous, level))

    say("bias")
    decks.run_deck("bias", folder, header, netlist, BIAS)

    say("OTA gain, output current, loops and noise")
    parameters = {key: wiring[key] for key in ("cs_w", "cs_l", "dac_w", "dac_l", "cxb_wire", "cvout_wire")}
    parameters |= {"ron_flip": ron["ron_09_ohm"], "ron_reset": ron["ron_09_ohm"], "ron_input": ron["ron_09_ohm"],
                   "cx_outside": wiring["cx_wire"] + ron["open_b_ff"] * 1e-15,
                   "cb_outside": wiring["cb_wire"] + 2 * ron["open_b_ff"] * 1e-15}
    decks.run_deck("ota", folder, header, netlist, OTA, parameters)

    say("OTA output current against its input")
    decks.run_deck("transfer", folder, header, netlist, TRANSFER)


def read_blocks(folder, temperature, cases=CASES):
    """The block figures from the decks' logs and files in a run folder."""
    folder = Path(folder)
    figures = {"ron": decks.read_log(folder / "ron.log", RON), "bias": decks.read_log(folder / "bias.log", BIAS),
               "ota": decks.read_log(folder / "ota.log", OTA)}
    switches = {case: decks.read_log(folder / f"{switch_label(*case)}.log", SWITCH) for case in cases}
    figures["timing"] = switches[cases[0]]
    figures["injected"] = {case: equations.injected_charge(switch["window_fc"] * 1e-15, figures["ron"]["open_b_ff"] * 1e-15,
                                                           switch["x_move_mv"] * 1e-3)
                           for case, switch in switches.items()}
    figures["flips"] = {case: (switch["vout_flip_v"], switch["cc_flip_v"], switch["b_flip_v"])
                        for case, switch in switches.items()}
    decks.read_log(folder / "transfer.log", TRANSFER)

    # check that .noise ran without KLU and that the poly resistors are noisy in it
    ota = figures["ota"]
    if "KLU" in (folder / "ota.log").read_text(errors="replace"):
        raise BlockError("ota.log: the noise analysis ran on KLU, which breaks .noise")
    ota["resistor_noise_ratio"] = ota["resistor_density"] / math.sqrt(
        4 * BOLTZMANN * (temperature + 273.15) * ota["resistor_ohm"])
    if not 0.9 < ota["resistor_noise_ratio"] < 1.1:
        raise BlockError(f"a res_high_po makes {ota['resistor_noise_ratio']:.3g} of its thermal noise in .noise, "
                         "so Rz's noise is lost")

    figures["noise"] = decks.noise_density(folder / "ota_noise.txt")
    figures["transfers"] = tuple(decks.transfer_curve(folder / f"ota_transfer_{level:g}.txt") for level in LEVELS)
    return figures


def build(temperature, wiring, coupling, figures):
    """The model's parameters from the block figures."""
    ron, timing, injected, ota = figures["ron"], figures["timing"], figures["injected"], figures["ota"]
    frequency, density = figures["noise"]
    transfers = figures["transfers"]
    cs = ota["cs_pf"] * 1e-12
    cx = (ota["inn_ff"] + ron["open_b_ff"]) * 1e-15 - coupling["cxv"] + wiring["cx_wire"]
    levels = ("05", "09", "13")
    return Blocks(
        temperature=temperature, cs=cs, cx=cx, cxv=coupling["cxv"], load=ota["load_pf"] * 1e-12,
        cb=wiring["cb_wire"] + 2 * ron["open_b_ff"] * 1e-15,
        gains_db=tuple(ota[f"gain_{level}_db"] for level in levels),
        sources=tuple(ota[f"source_{level}_ua"] * 1e-6 for level in levels),
        sinks=tuple(ota[f"sink_{level}_ua"] * 1e-6 for level in levels),
        hold_crossovers=tuple(ota[f"hold_fc_{level}_mhz"] * 1e6 for level in levels),
        hold_margins=tuple(ota[f"hold_pm_{level}_deg"] for level in levels),
        transfers=transfers, pmos_pole=2 * math.pi * ota["pmos_pole_mhz"] * 1e6,
        nmos_pole=2 * math.pi * ota["nmos_node_mhz"] * 1e6, composite_pole=2 * math.pi * ota["composite_mhz"] * 1e6,
        zero=2 * math.pi * ota["zero_mhz"] * 1e6,
        compensation=ota["cc_pf"] * 1e-12,
        track_crossover=ota["track_fc_mhz"] * 1e6, track_margin=ota["track_pm_deg"],
        acquire_delay=timing["acquire_ns"] * 1e-9, sample_delay=timing["sample_ns"] * 1e-9,
        flip_delay=timing["flip_ns"] * 1e-9, injected=injected, flips=figures["flips"],
        noise_frequency=frequency, noise_density=density)


def report(figures, coupling, blocks):
    """Print the block figures, each naming its deck, and the model's own figures."""
    ron, timing, injected, bias, ota = (figures[key] for key in ("ron", "timing", "injected", "bias", "ota"))
    print(f"transistors, bootsw deck: on-resistance {ron['ron_05_ohm']:.0f}, {ron['ron_09_ohm']:.0f}, "
          f"{ron['ron_13_ohm']:.0f} Ohm at 0.5, 0.9, 1.3 V, open capacitance {ron['open_b_ff']:.2f} fF")
    print(f"transistors, bootsw deck: S_rst leaves {injected[CASES[0]] * 1e15:.3f} fC on X for 1.3 V after 0.5 V, "
          f"{injected[CASES[1]] * 1e15:.3f} fC for 0.5 V after 1.3 V")
    for (previous, level), (vout, compensation, plate) in figures["flips"].items():
        print(f"transistors, bootsw deck: as S_flip closes on {level} V after {previous} V, vout is "
              f"{1e3 * (vout - VCM):.2f} mV from vcm, Cc {1e3 * (compensation - VCM):.2f} mV, B {1e3 * (plate - level):.2f} mV "
              f"from the sample")
    print(f"transistors, bootsw deck: acquire {timing['acquire_ns']:.1f} ns after the rising clock, "
          f"flip {timing['flip_ns']:.2f} ns after the falling clock")
    print(f"transistors, bias deck: vbn {bias['vbn_v']:.4f} V, tail {bias['tail_ua']:.1f} uA")
    print(f"transistors, OTA deck: gain {ota['gain_05_db']:.1f}, {ota['gain_09_db']:.1f}, {ota['gain_13_db']:.1f} dB "
          f"at 0.5, 0.9, 1.3 V, Gm {ota['gm_us']:.0f} uS")
    print(f"transistors, OTA deck: output current {ota['source_13_ua']:.1f} uA up to 1.3 V, "
          f"{ota['sink_05_ua']:.1f} uA down to 0.5 V, load {ota['load_pf']:.2f} pF with Cc {ota['cc_pf']:.2f} pF, "
          f"Rz zero {ota['zero_mhz']:.2f} MHz")
    print(f"transistors, OTA deck: hold loop {ota['hold_fc_09_mhz']:.2f} MHz at {ota['hold_pm_09_deg']:.1f} deg, "
          f"track loop {ota['track_fc_mhz']:.2f} MHz at {ota['track_pm_deg']:.1f} deg, mirror poles "
          f"{ota['pmos_pole_mhz']:.1f} and {ota['nmos_pole_mhz']:.1f} MHz")
    print(f"transistors, OTA deck: NMOS diode node {ota['nmos_node_mhz']:.1f} MHz, PMOS output composite "
          f"{ota['composite_mhz']:.1f} MHz")
    print(f"transistors, OTA deck: a res_high_po makes {ota['resistor_noise_ratio']:.3f} of 4kTR in .noise, so Rz's noise counts")
    print(f"netlist: Cs {blocks.cs * 1e12:.4f} pF, X {blocks.cx * 1e15:.1f} fF with {coupling['inn_wiring'] * 1e15:.2f} fF "
          f"of the extracted OTA's wiring, inn to out {coupling['cxv'] * 1e15:.3f} fF, beta {blocks.beta:.4f}")
    amplifier = held.amplifier(blocks, VCM)
    crossover, margin = equations.crossover_and_margin(amplifier, blocks.beta)
    print(f"model: hold loop {crossover / 1e6:.2f} MHz at {margin:.1f} deg with an excess pole at "
          f"{amplifier.excess_pole / 2e6 / math.pi:.0f} MHz")
    pmos = equations.transconductance_ratio(amplifier.pmos_current, amplifier.pmos_gate)
    nmos = equations.transconductance_ratio(amplifier.nmos_current, amplifier.nmos_gate)
    print(f"model: mirror transconductance at 0.25 and 1.75 times the quiescent current, from the transfer deck: "
          f"PMOS {np.interp(0.25, *pmos):.2f} and {np.interp(1.75, *pmos):.2f}, "
          f"NMOS {np.interp(0.25, *nmos):.2f} and {np.interp(1.75, *nmos):.2f} of its value at balance")
    print(f"model: slew rate {held.slew_rate(blocks, LEVELS[-1]) * 1e-6:.2f} V/us up, "
          f"{held.slew_rate(blocks, LEVELS[0]) * 1e-6:.2f} V/us down, into {blocks.hold_load * 1e12:.2f} pF")


def compare(blocks, transistors):
    """Print model and transistors for each counted sample, and return the largest difference at each hold time."""
    worst = {}
    for hold in HOLD_TIMES:
        model, measured = {}, {}
        for previous, level in CASES:
            sample = "rise" if level > previous else "fall"
            model[sample] = 1e3 * float(held.held_error(blocks, previous, level, hold * 1e-9))
            measured[sample] = transistors[f"{sample}_{hold}_mv"]
            print(f"model_{sample}_{hold}_mv = {model[sample]:.4f}   from the model, {level} V after {previous} V, "
                  f"{hold} ns into the hold")
            print(f"transistors_{sample}_{hold}_mv = {measured[sample]:.4f}   from the transistors, whole circuit")
        worst[hold] = held.largest_difference(model, measured)
    return worst


def main():
    started = time.monotonic()
    circuit = None
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        temperature = float(env["SIGNOFF_TEMP"])
        say(f"corner {env['SIGNOFF_CORNER']}, run folder {folder}")

        # run the whole circuit beside the block decks
        say("whole circuit on transistors, 0.5 V then 1.3 V then 0.5 V")
        circuit = decks.start_deck("circuit", folder, header, netlist)

        wiring = wiring_figures(netlist)
        coupling = netlist_figures(netlist)
        run_blocks(folder, header, netlist, wiring)
        figures = read_blocks(folder, temperature)
        blocks = build(temperature, wiring, coupling, figures)
        report(figures, coupling, blocks)

        # model figures
        say("model settling")
        settle = held.settling_time(blocks)
        noise, track, hold = held.noise(blocks)

        say("waiting for the whole circuit")
        transistors = decks.finish_deck(*circuit, CIRCUIT, minutes=25)
        worst = compare(blocks, transistors)
    except (BlockError, ValueError) as error:
        print(f"model bench: failed: {error}", file=sys.stderr)
        return 1
    finally:
        if circuit and circuit[0].poll() is None:
            circuit[0].kill()

    print(f"model: OTA noise {track * 1e6:.1f} uV on X in track and {hold * 1e6:.1f} uV input-referred in hold, rms, "
          f"from .noise over each loop's bandwidth")
    print(f"gain_error_pct = {held.gain_error_pct(blocks):.4f}   from the model")
    print(f"offset_mv = {1e3 * held.pedestal(blocks):.4f}   from the model, the pedestal of a sample at vcm")
    print(f"settle_ns = {settle * 1e9:.2f}   from the model, to 0.3 mV after 0.4 V steps from vcm")
    print(f"noise_uv = {noise * 1e6:.2f}   from the model, an estimate: ngspice has no periodic noise analysis")
    print(f"agreement_100_mv = {worst[100]:.4f}   model against transistors, 100 ns into the hold")
    print(f"agreement_150_mv = {worst[150]:.4f}   model against transistors, 150 ns into the hold")
    print(f"agreement_mv = {worst[229]:.4f}   model against transistors, end of the hold")
    say(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
