"""Held output from block figures"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import equations
from .equations import VCM

LEVELS = (0.5, 0.9, 1.3)
TRACK = 270e-9
SETTLING_BOUND = 0.3e-3


@dataclass
class Blocks:
    """Figures of the OTA, bias and bootsw decks at one corner, in SI units."""
    temperature: float
    cs: float
    cx: float
    cxv: float
    load: float
    cb: float
    gains_db: tuple
    sources: tuple
    sinks: tuple
    hold_crossovers: tuple
    hold_margins: tuple
    transfers: tuple
    pmos_pole: float
    nmos_pole: float
    composite_pole: float
    zero: float
    compensation: float
    track_crossover: float
    track_margin: float
    acquire_delay: float
    sample_delay: float
    flip_delay: float
    injected: dict = field(default_factory=dict)
    flips: dict = field(default_factory=dict)
    noise_frequency: np.ndarray = None
    noise_density: np.ndarray = None
    amplifiers: dict = field(default_factory=dict)

    @property
    def beta(self):
        return equations.feedback_factor(self.cs, self.cx)

    @property
    def plate_load(self):
        """Capacitance of B in hold: Cs in series with X, and B's own."""
        return self.cs * self.cx / (self.cs + self.cx) + self.cb

    @property
    def hold_load(self):
        """Capacitance that the output slews in hold: its own load and B's."""
        return self.load + self.plate_load

    def at_level(self, values, level):
        return float(np.interp(level, LEVELS, values))

    def flip(self, previous, level):
        """vout, Cc's voltage and B just before S_flip closes, from the reset switch deck's cases.

        Between cases each is interpolated on the present sample, B as its distance from it.
        """
        if (previous, level) in self.flips:
            return self.flips[previous, level]
        by_level = {case[1]: state for case, state in self.flips.items()}
        if len(by_level) < 2 or len(by_level) != len(self.flips):
            raise ValueError(f"the reset switch cases {sorted(self.flips)} give no flip at {level} V")
        levels = sorted(by_level)
        vout = np.interp(level, levels, [by_level[x][0] for x in levels])
        compensation = np.interp(level, levels, [by_level[x][1] for x in levels])
        plate = level + np.interp(level, levels, [by_level[x][2] - x for x in levels])
        return float(vout), float(compensation), float(plate)

    def injection(self, previous, level):
        """Charge into X as S_rst opens, from the reset switch deck's cases.

        Between cases the charge is interpolated on the present sample alone. The previous
        sample moves it only through S_rst's boost, by about 2 % between the range's ends.
        """
        if (previous, level) in self.injected:
            return self.injected[previous, level]
        by_level = {case[1]: charge for case, charge in self.injected.items()}
        if len(by_level) < 2 or len(by_level) != len(self.injected):
            raise ValueError(f"the reset switch cases {sorted(self.injected)} give no charge at {level} V")
        levels = sorted(by_level)
        return float(np.interp(level, levels, [by_level[x] for x in levels]))


def slew_rate(blocks, level):
    """Output slew rate toward level, at the tail-limited output current into the hold load."""
    currents = blocks.sources if level > VCM else blocks.sinks
    return blocks.at_level(currents, level) / blocks.hold_load


def amplifier(blocks, level):
    """The OTA in the hold loop at the output level nearest to level."""
    index = int(np.argmin(np.abs(np.array(LEVELS) - level)))
    if index not in blocks.amplifiers:
        voltage, current, pmos_gate, nmos_gate = blocks.transfers[index]
        draft = equations.Amplifier(voltage, current, blocks.pmos_pole, blocks.nmos_pole, math.inf,
                                    blocks.hold_load - blocks.compensation, blocks.compensation, blocks.zero,
                                    pmos_gate, nmos_gate, blocks.composite_pole)
        excess = equations.excess_pole(draft, blocks.beta, blocks.hold_margins[index])
        blocks.amplifiers[index] = replace(draft, excess_pole=excess)
    return blocks.amplifiers[index]


def flip_start(blocks, previous, level):
    """vout's and Cc's errors against the final vout as S_flip closes."""
    final = level + offset(blocks, previous, level) + gain_error(blocks, level)
    vout, compensation, plate = blocks.flip(previous, level)
    return equations.flip_start(vout, compensation, plate, final, blocks.plate_load, amplifier(blocks, level).fast_load)


def settling(blocks, previous, level, t):
    """vout minus its final value, t seconds after the clock's falling edge."""
    step, compensation_step = flip_start(blocks, previous, level)
    return equations.hold_settling(np.asarray(t) - blocks.flip_delay, step, amplifier(blocks, level), blocks.beta,
                                   compensation_step=compensation_step)


def gain_error(blocks, level):
    return (equations.finite_gain_error(level, LEVELS, blocks.gains_db, blocks.beta)
            + equations.coupling_error(level, blocks.cxv, blocks.cs))


def offset(blocks, previous, level):
    """Pedestal from S_rst and the held error from X's residue at the sampling instant."""
    acquire_time = TRACK - blocks.acquire_delay + blocks.sample_delay
    residue = equations.track_residue(level, blocks.cs, blocks.load, blocks.track_crossover,
                                      blocks.track_margin, acquire_time)
    return (equations.pedestal(blocks.injection(previous, level), blocks.cs)
            + equations.residue_error(residue, blocks.beta))


def pedestal(blocks):
    """Offset of a sample at vcm, from the mean charge of the reset switch cases."""
    return equations.pedestal(float(np.mean(list(blocks.injected.values()))), blocks.cs)


def held_error(blocks, previous, level, t):
    """Held output minus the input, t seconds after the clock's falling edge."""
    return settling(blocks, previous, level, t) + offset(blocks, previous, level) + gain_error(blocks, level)


def gain_error_pct(blocks):
    """|slope - 1| of the held output over the input range, in percent."""
    return 100 * abs(gain_error(blocks, LEVELS[-1]) - gain_error(blocks, LEVELS[0])) / (LEVELS[-1] - LEVELS[0])


def settling_time(blocks):
    """Time from the clock's falling edge until vout stays within 0.3 mV, 0.4 V steps up and down."""
    times = []
    for level in (LEVELS[0], LEVELS[-1]):
        step, compensation_step = flip_start(blocks, VCM, level)
        times.append(blocks.flip_delay + equations.settling_time(
            step, amplifier(blocks, level), blocks.beta, SETTLING_BOUND, compensation_step=compensation_step))
    return max(times)


def noise(blocks):
    """Held noise estimate, rms."""
    track = equations.closed_loop_noise(blocks.noise_frequency, blocks.noise_density,
                                        blocks.track_crossover, blocks.track_margin)
    hold = equations.closed_loop_noise(blocks.noise_frequency, blocks.noise_density,
                                       blocks.at_level(blocks.hold_crossovers, VCM),
                                       blocks.at_level(blocks.hold_margins, VCM))
    return equations.held_noise(blocks.temperature, blocks.cs, blocks.beta, track, hold), track, hold


def largest_difference(model, transistors):
    """Largest |model - transistors| over the samples that both hold."""
    if not model or set(model) != set(transistors):
        raise ValueError(f"model samples {sorted(model)} and transistor samples {sorted(transistors)} differ")
    return max(abs(model[key] - transistors[key]) for key in model)
