"""Held-output equations"""

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
VCM = 0.9


# hold and track loops

def loop_poles(crossover_hz, margin_deg):
    """Closed-loop poles (rad/s) of the two-pole loop K/(s(1 + s/p2)) with this crossover and margin."""
    if crossover_hz <= 0 or not 0 < margin_deg < 90:
        raise ValueError(f"no two-pole loop has a crossover of {crossover_hz:g} Hz and {margin_deg:g} degrees")
    crossover = 2 * math.pi * crossover_hz
    second = crossover * math.tan(math.radians(margin_deg))
    unity = crossover * math.hypot(1, crossover / second)
    return np.roots([1, second, unity * second])


def release(t, error, slope, poles):
    """Error of a second-order loop let go at this error and slope, t seconds later."""
    first, second = poles
    # Equal poles, at a margin of exactly 76.3 degrees, have no two-exponential form, so part them.
    if abs(first - second) < 1e-6 * abs(first):
        first, second = first * (1 + 1e-6), second * (1 - 1e-6)
    weight = (slope - second * error) / (first - second)
    t = np.asarray(t, dtype=float)
    return (weight * np.exp(first * t) + (error - weight) * np.exp(second * t)).real


@dataclass
class Amplifier:
    """The OTA in the hold loop, from its block figures.

    The input pair's current, read from the OTA's DC output current against its input,
    reaches vout through the mirrors: half directly through the PMOS diode's pole and the
    PMOS output composite's lag, half through the same and then the NMOS diode's pole. Each
    side saturates at its own end of the transfer. An excess pole stands for the loop's other
    phase lag. vout carries its fast load in parallel with Cc in series with Rz. The gate
    voltages of the PMOS diode on the inp side and of the NMOS diode, along the same sweep,
    give each mirror's transconductance against its current.
    """
    input_voltage: np.ndarray
    output_current: np.ndarray
    pmos_pole: float
    nmos_pole: float
    excess_pole: float
    fast_load: float
    compensation: float
    zero: float
    pmos_gate: np.ndarray
    nmos_gate: np.ndarray
    composite_pole: float

    @property
    def resistance(self):
        return 1 / (self.zero * self.compensation)

    @property
    def source_limit(self):
        """Output current with the pair all to the inp side, where the PMOS side carries it alone."""
        return float(self.output_current[0])

    @property
    def sink_limit(self):
        """Output current drawn with the pair all to the inn side, where the NMOS side carries it alone."""
        return float(-self.output_current[-1])

    @property
    def quiescent(self):
        """Current of each mirror at balance, at the output's scale.

        The PMOS side carries the source limit times the pair's share on the inp side, and
        the NMOS side the sink limit times the rest, so the two are equal at this current.
        """
        return self.source_limit * self.sink_limit / (self.source_limit + self.sink_limit)

    @property
    def balance(self):
        """Input at which the output current is zero."""
        return float(np.interp(0.0, -self.output_current, self.input_voltage))

    @property
    def pmos_current(self):
        """Current of the inp side's PMOS mirror along the sweep, over its quiescent current."""
        return 1 + self.output_current / self.sink_limit

    @property
    def nmos_current(self):
        """Current of the NMOS mirror along the sweep, over its quiescent current."""
        return 1 - self.output_current / self.source_limit

    @property
    def transconductance(self):
        step = 1e-3
        return float(np.interp(self.balance - step, self.input_voltage, self.output_current)
                     - np.interp(self.balance + step, self.input_voltage, self.output_current)) / (2 * step)


def transconductance_ratio(current, gate, step=0.01):
    """A diode's transconductance against its own at its quiescent current, on a grid of currents.

    current is the diode's current over its quiescent current along a sweep and gate its gate
    voltage there, either rising or falling with the current. Returns (grid, ratio).
    """
    order = np.argsort(current)
    current, gate = np.asarray(current, dtype=float)[order], np.asarray(gate, dtype=float)[order]

    # Below 2 % of the quiescent current the sweep's currents carry the mirrors' mismatch, so
    # the grid starts there.
    grid = np.arange(max(current[0], 0.02), current[-1], step)
    if grid.size < 3 or not grid[0] < 1 < grid[-1]:
        raise ValueError("the sweep does not take the diode through its quiescent current")
    slope = np.abs(np.gradient(np.interp(grid, current, gate), grid))
    if not np.all(slope > 0):
        raise ValueError("the diode's gate voltage does not move with its current along the sweep")
    conductance = 1 / slope
    return grid, conductance / np.interp(1.0, grid, conductance)


def loop_gain(frequency, amplifier, beta):
    """Hold-loop gain of the amplifier, linearised at balance."""
    s = 2j * math.pi * np.asarray(frequency)
    mirrors = (0.5 + 0.5 / (1 + s / amplifier.nmos_pole)) / (
        (1 + s / amplifier.pmos_pole) * (1 + s / amplifier.composite_pole) * (1 + s / amplifier.excess_pole))
    admittance = s * amplifier.fast_load + s * amplifier.compensation / (1 + s / amplifier.zero)
    return amplifier.transconductance * beta * mirrors / admittance


def crossover_and_margin(amplifier, beta):
    frequency = np.logspace(4, 10, 6001)
    gain = loop_gain(frequency, amplifier, beta)
    index = int(np.argmax(np.abs(gain) < 1))
    if index == 0:
        raise ValueError("the hold loop has no crossover between 10 kHz and 10 GHz")

    # interpolate between the grid points on either side, in log magnitude and log frequency
    above, below = np.log(np.abs(gain[index - 1])), np.log(np.abs(gain[index]))
    share = above / (above - below)
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    phase = np.unwrap(np.angle(gain[index - 1:index + 1]))
    return float(crossover), 180 + math.degrees(phase[0] + share * (phase[1] - phase[0]))


def excess_pole(amplifier, beta, margin_deg, iterations=60):
    """Excess pole (rad/s) that gives the amplifier's loop the measured phase margin."""
    low, high = 2 * math.pi * 1e6, 2 * math.pi * 1e11
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        trial = replace(amplifier, excess_pole=middle)
        if crossover_and_margin(trial, beta)[1] > margin_deg:
            high = middle
        else:
            low = middle
    if high > 2 * math.pi * 0.99e11:
        raise ValueError(f"the mirrors and Rz leave less than {margin_deg:.1f} degrees of margin without an excess pole")
    return math.sqrt(low * high)


def flip_start(vout, compensation, plate, final, plate_capacitance, fast_load):
    """vout's and Cc's errors against the final vout just after S_flip closes.

    vout, Cc's voltage and B (the plate) are taken just before. S_flip shares B's charge with
    vout's fast load at once, while Cc, behind Rz, keeps its voltage. Returns (vout, Cc) errors.
    """
    shared = vout + (plate - vout) * plate_capacitance / fast_load
    return shared - final, compensation - final


def hold_settling(t, step, amplifier, beta, resolution=0.05e-9, compensation_step=None):
    """vout minus its final value, t seconds after the flip, for an error of step at the flip.

    The pair's current saturates as the measured output current does, each side at its own
    end of the transfer, so vout slews into Cc and the load until the error is near SR/wc and
    then settles on the mirrors and the Rz zero. Each mirror's pole is its diode's
    transconductance over the node's capacitance, so it moves with the transconductance at
    the present current, and so does the composite's lag, which sits on its inner node. Cc's
    voltage starts compensation_step from its final value, or step when not given.
    Integrated by fourth-order Runge-Kutta.
    """
    quiescent = amplifier.quiescent
    pmos = transconductance_ratio(amplifier.pmos_current, amplifier.pmos_gate)
    nmos = transconductance_ratio(amplifier.nmos_current, amplifier.nmos_gate)

    def mirror_pole(pole, ratio, deviation):
        return pole * np.interp(1 + deviation / quiescent, *ratio)

    t = np.asarray(t, dtype=float)
    horizon = max(float(np.max(t)), 0.0)
    balance = amplifier.balance

    # keep the step inside Runge-Kutta's stable range for the fastest rate of the loop
    fastest = max(amplifier.excess_pole, pmos[1].max() * max(amplifier.pmos_pole, amplifier.composite_pole),
                  nmos[1].max() * amplifier.nmos_pole,
                  amplifier.zero * (1 + amplifier.compensation / amplifier.fast_load),
                  amplifier.transconductance * beta / amplifier.fast_load)
    resolution = min(resolution, 1 / fastest)
    steps = int(math.ceil(horizon / resolution)) + 1
    if steps > 2_000_000:
        raise ValueError(f"the loop's fastest rate of {fastest:.3g}/s needs {steps} steps")

    # states: pair current, the two PMOS diodes' and outputs' currents, the NMOS mirror's current
    # (each from its balance), vout error, Cc voltage
    direct_share = quiescent / amplifier.sink_limit
    through_share = quiescent / amplifier.source_limit

    def slope(state):
        pair, direct, through, sink, error, held, direct_out, through_out = state
        pair_target = np.interp(balance + beta * error, amplifier.input_voltage, amplifier.output_current)
        branch = (error - held) / amplifier.resistance
        return np.array([
            amplifier.excess_pole * (pair_target - pair),
            mirror_pole(amplifier.pmos_pole, pmos, direct) * (pair * direct_share - direct),
            mirror_pole(amplifier.pmos_pole, pmos, through) * (-pair * through_share - through),
            mirror_pole(amplifier.nmos_pole, nmos, sink) * (through_out - sink),
            (direct_out - sink - branch) / amplifier.fast_load,
            branch / amplifier.compensation,
            mirror_pole(amplifier.composite_pole, pmos, direct_out) * (direct - direct_out),
            mirror_pole(amplifier.composite_pole, pmos, through_out) * (through - through_out),
        ])

    state = np.array([0.0, 0.0, 0.0, 0.0, step, step if compensation_step is None else compensation_step, 0.0, 0.0])
    trace = np.empty(steps + 1)
    trace[0] = step
    for index in range(steps):
        first = slope(state)
        second = slope(state + resolution / 2 * first)
        third = slope(state + resolution / 2 * second)
        fourth = slope(state + resolution * third)
        state = state + resolution / 6 * (first + 2 * second + 2 * third + fourth)
        trace[index + 1] = state[4]
    grid = np.arange(steps + 1) * resolution
    return np.where(t < 0, step, np.interp(t, grid, trace))


def settling_time(step, amplifier, beta, bound, horizon=1e-6, compensation_step=None):
    """Last time within the horizon at which the hold settling error exceeds the bound."""
    t = np.arange(0, horizon, 0.1e-9)
    outside = np.abs(hold_settling(t, step, amplifier, beta, compensation_step=compensation_step)) > bound
    if outside[-1]:
        raise ValueError(f"the error is still above {bound:g} V after {horizon:g} s")
    return float(t[outside][-1]) if outside.any() else 0.0


# gain

def finite_gain_error(level, levels, gains_db, beta):
    """Held error from the OTA's finite gain, vout moved from vcm to level.

    X must move by the integral of dv/A over the output's path, and X's move reaches vout
    divided by beta. A is interpolated in dB between the measured output levels.
    """
    path = np.linspace(VCM, level, 201)
    inverse_gain = 10 ** (-np.interp(path, levels, gains_db) / 20)
    moved = np.trapezoid(inverse_gain, path)
    return -moved / beta


def coupling_error(level, cxv, cs):
    """Held error from the capacitance between X and vout, in parallel with Cs in hold."""
    return -(level - VCM) * cxv / cs


def feedback_factor(cs, cx):
    return cs / (cs + cx)


# offset

def injected_charge(window, open_capacitance, x_move):
    """Charge that S_rst leaves on X, from the charge through it over a window in which X moved.

    The part that charged S_rst's own open capacitance as X moved returns when X comes back.
    """
    return window + open_capacitance * x_move


def pedestal(injected, cs):
    """Held error from the charge that S_rst injects into X as it opens (negative for electrons)."""
    return -injected / cs


def track_residue(level, cs, load, crossover_hz, margin_deg, acquire_time):
    """X at the sampling instant against its settled track level.

    S_in's closing kicks X and vout together by the input's distance from vcm times Cs over
    the node's capacitance, and the unity-gain loop has acquire_time to remove it.
    """
    kick = (level - VCM) * cs / (cs + load)
    return float(release(acquire_time, kick, 0.0, loop_poles(crossover_hz, margin_deg)))


def residue_error(residue, beta):
    """Held error from X's residue at the sampling instant."""
    return -residue / beta


# noise

def closed_loop_noise(frequency, density, crossover_hz, margin_deg):
    """rms of an input-referred noise density through the closed two-pole loop."""
    first, second = loop_poles(crossover_hz, margin_deg)
    s = 2j * math.pi * np.asarray(frequency)
    response = first * second / ((s - first) * (s - second))
    return math.sqrt(np.trapezoid(np.asarray(density) ** 2 * np.abs(response) ** 2, frequency))


def held_noise(temperature_c, cs, beta, track_rms, hold_rms):
    """rms held noise: kT/C sampled on X, the OTA's track noise frozen on X, and its hold noise.

    Both X terms reach vout divided by beta, and the hold noise is input-referred.
    """
    sampled = BOLTZMANN * (temperature_c + 273.15) / (cs * beta)
    return math.sqrt(sampled + (track_rms ** 2 + hold_rms ** 2) / beta ** 2)
