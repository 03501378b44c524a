"""Model equation and block-output tests"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, equations, held, records
from model.equations import VCM

CASES = Path(__file__).resolve().parent / "cases" / "model"
FAST = 2 * math.pi * 5e9


# amplifiers with a known response

def exponential_gates(current):
    """Gates of PMOS and NMOS diodes in weak inversion (35 mV a factor of e) carrying this output current."""
    pmos = np.maximum(1 + current / -current[-1], 1e-6)
    nmos = np.maximum(1 - current / current[0], 1e-6)
    return 1.0 - 0.035 * np.log(pmos), 0.8 + 0.035 * np.log(nmos)


def linear_gates(current):
    """Gates of diodes whose transconductance does not change with their current."""
    return 1.0 - 0.1 * (1 + current / -current[-1]), 0.5 + 0.1 * (1 - current / current[0])


def single_pole(fast_load=2e-12, limit=1.0, gain=1e-4, sink=None, composite=None, gates=exponential_gates, fast=FAST):
    """An amplifier of one pole: a linear output current up to limit (and sink), mirrors and Cc out of the way."""
    voltage = np.linspace(VCM - 1.0, VCM + 1.0, 2001)
    current = np.clip(-gain * (voltage - VCM), -(sink or limit), limit)
    return equations.Amplifier(voltage, current, fast, fast, fast, fast_load, 1e-18, fast, *gates(current),
                               composite or fast)


def known_blocks(sources=(140e-6,) * 3, sinks=(140e-6,) * 3):
    """Blocks whose hold loop slews and settles on one pole."""
    transfers = []
    for source, sink in zip(sources, sinks):
        voltage = np.linspace(VCM - 1.0, VCM + 1.0, 4001)
        current = np.clip(-1e-3 * (voltage - VCM), -sink, source)
        transfers.append((voltage, current, *exponential_gates(current)))
    return held.Blocks(
        temperature=27.0, cs=2e-12, cx=0.2e-12, cxv=0.0, load=20e-12, cb=30e-15, gains_db=(60.0, 60.0, 60.0),
        sources=sources, sinks=sinks, hold_crossovers=(9e6,) * 3, hold_margins=(75.0,) * 3,
        transfers=tuple(transfers), pmos_pole=FAST, nmos_pole=FAST, composite_pole=FAST, zero=FAST, compensation=1e-18,
        track_crossover=9e6, track_margin=75.0, acquire_delay=100e-9, sample_delay=0.5e-9, flip_delay=1.5e-9,
        injected={(0.5, 1.3): -8e-15, (1.3, 0.5): -7e-15},
        flips={(0.5, 1.3): (VCM, VCM, 1.3), (1.3, 0.5): (VCM, VCM, 0.5)})


# loops

def test_loop_poles_give_the_crossover_and_margin():
    first, second = equations.loop_poles(10e6, 60.0)
    # rebuild the open loop from the closed-loop polynomial s^2 + p2 s + K p2
    pole = -(first + second).real
    unity = (first * second).real / pole
    s = 2j * math.pi * 10e6
    loop = unity / (s * (1 + s / pole))
    assert abs(loop) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(60.0, abs=1e-6)


def test_loop_poles_reject_a_margin_past_90():
    with pytest.raises(ValueError):
        equations.loop_poles(10e6, 95.0)


def test_release_along_one_pole_is_one_exponential():
    poles = (-1e8, -3e8)
    t = np.array([0.0, 10e-9, 20e-9])
    error = equations.release(t, 0.4, -1e8 * 0.4, poles)
    assert error == pytest.approx(0.4 * np.exp(-1e8 * t), rel=1e-9)


def test_release_keeps_the_sign_of_the_error():
    poles = equations.loop_poles(10e6, 70.0)
    assert equations.release(5e-9, -0.1, 0.0, poles) < 0
    assert equations.release(5e-9, 0.1, 0.0, poles) > 0


# hold settling

def test_linear_settling_on_one_pole():
    # the other poles sit at 20 GHz, out of the way of a 1 % check
    amplifier = single_pole(fast=2 * math.pi * 20e9)
    tau = 2e-12 / (1e-4 * 0.9)
    error = equations.hold_settling(np.array([tau, 3 * tau]), 0.01, amplifier, 0.9)
    assert error == pytest.approx([0.01 / math.e, 0.01 / math.e ** 3], rel=1e-2)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_slewing_at_the_output_current_both_ways(step):
    amplifier = single_pole(limit=20e-6, gates=linear_gates)
    # 20 uA into 2 pF is 10 V/us, 50 mV in 5 ns
    error = equations.hold_settling(np.array([0.0, 5e-9, 10e-9]), step, amplifier, 0.9)
    assert error[0] == step
    assert error[1] - error[2] == pytest.approx(math.copysign(0.05, step), rel=1e-3)


def test_flip_shares_b_with_the_fast_load_alone():
    # 0.2 pF of B at 1.3 V meets 4 pF of fast load at 0.9 V: vout moves by 0.4 V/20, Cc stays
    error, held_error = equations.flip_start(0.9, 0.899, 1.3, 1.304, 0.2e-12, 4e-12)
    assert (error, held_error) == pytest.approx((0.92 - 1.304, 0.899 - 1.304), abs=1e-9)
    error, held_error = equations.flip_start(0.9, 0.899, 0.5, 0.505, 0.2e-12, 4e-12)
    assert (error, held_error) == pytest.approx((0.88 - 0.505, 0.899 - 0.505), abs=1e-9)


def test_fast_load_shares_its_step_with_cc_through_rz():
    # 10 mV on 2 pF against 8 pF at the final value, through 1 kOhm: 2 mV is left, with 1.6 ns
    amplifier = replace(single_pole(gain=1e-9), compensation=8e-12, zero=1 / (1e3 * 8e-12))
    error = equations.hold_settling(np.array([0.0, 1.6e-9, 20e-9]), 0.010, amplifier, 0.9, compensation_step=0.0)
    assert error[0] == pytest.approx(0.010)
    assert error[1] == pytest.approx(0.002 + 0.008 / math.e, rel=1e-3)
    assert error[2] == pytest.approx(0.002, rel=1e-3)


def test_flip_between_the_cases_follows_the_level():
    blocks_ = replace(known_blocks(), flips={(0.5, 1.3): (0.886, 0.8985, 1.124), (1.3, 0.5): (0.887, 0.8987, 0.380)})
    vout, compensation, plate = blocks_.flip(0.9, 0.9)
    assert (vout, compensation) == pytest.approx((0.8865, 0.8986))
    assert plate == pytest.approx(0.9 - 0.148)
    with pytest.raises(ValueError):
        replace(known_blocks(), flips={(0.5, 1.3): (0.886, 0.8985, 1.124)}).flip(0.9, 0.9)


@pytest.mark.parametrize("step, rate", [(-0.4, 10e6), (0.4, -15e6)])
def test_slewing_at_each_sides_limit(step, rate):
    # 20 uA up and 30 uA down into 2 pF
    amplifier = single_pole(limit=20e-6, sink=30e-6, gain=1e-3, gates=linear_gates)
    error = equations.hold_settling(np.array([5e-9, 10e-9]), step, amplifier, 0.9)
    assert (error[1] - error[0]) / 5e-9 == pytest.approx(rate, rel=1e-3)


def test_composite_lag_delays_the_output_current():
    # the saturated pair's 20 uA reaches vout through a 10 ns lag: 2 pF moves by
    # 20 uA (t - tau (1 - exp(-t/tau))) / 2 pF, 36.8 mV at 10 ns against 100 mV without it
    amplifier = single_pole(limit=20e-6, composite=1 / 10e-9, gates=linear_gates, fast=2 * math.pi * 20e9)
    error = equations.hold_settling(np.array([0.0, 10e-9]), -0.4, amplifier, 0.9)
    assert error[1] - error[0] == pytest.approx(10e6 * (10e-9 - 10e-9 * (1 - math.exp(-1))), rel=1e-2)


def test_settling_holds_the_step_before_the_flip():
    assert equations.hold_settling(np.array([-1e-9]), 0.4, single_pole(), 0.9)[0] == 0.4


def test_settling_time_on_one_pole():
    tau = 2e-12 / (1e-4 * 0.9)
    expected = tau * math.log(0.01 / 0.3e-3)
    assert equations.settling_time(0.01, single_pole(), 0.9, 0.3e-3) == pytest.approx(expected, abs=0.5e-9)
    assert equations.settling_time(-0.01, single_pole(), 0.9, 0.3e-3) == pytest.approx(expected, abs=0.5e-9)


def test_settling_time_fails_when_never_settled():
    with pytest.raises(ValueError):
        equations.settling_time(0.4, single_pole(fast_load=1e-6), 0.9, 0.3e-3, horizon=100e-9)


def test_crossover_of_an_integrator():
    amplifier = single_pole()
    crossover, margin = equations.crossover_and_margin(amplifier, 0.9)
    assert crossover == pytest.approx(1e-4 * 0.9 / (2 * math.pi * 2e-12), rel=2e-3)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_composite_pole_lags_the_loop_by_45_degrees_there():
    # an integrator, with the four other poles at 200 GHz
    pole = 2 * math.pi * 20e6
    amplifier = single_pole(composite=pole, fast=2 * math.pi * 200e9)
    gain = equations.loop_gain(pole / (2 * math.pi), amplifier, 0.9)
    assert math.degrees(np.angle(gain)) == pytest.approx(-135.0, abs=0.1)


def test_excess_pole_sets_the_margin():
    amplifier = replace(single_pole(), pmos_pole=2 * math.pi * 150e6)
    excess = equations.excess_pole(amplifier, 0.9, 70.0)
    margin = equations.crossover_and_margin(replace(amplifier, excess_pole=excess), 0.9)[1]
    assert margin == pytest.approx(70.0, abs=0.05)


def test_balance_and_transconductance_of_the_transfer():
    voltage = np.linspace(0.5, 1.3, 801)
    current = -2e-3 * (voltage - 0.91)
    amplifier = equations.Amplifier(voltage, current, FAST, FAST, FAST, 2e-12, 1e-18, FAST, *exponential_gates(current),
                                    FAST)
    assert amplifier.balance == pytest.approx(0.91, abs=1e-6)
    assert amplifier.transconductance == pytest.approx(2e-3, rel=1e-6)


# mirrors at large signal

def test_mirror_currents_along_the_transfer():
    amplifier = single_pole(limit=20e-6)
    # sourcing, the inp side's PMOS diode carries twice its quiescent current and the NMOS none
    assert amplifier.quiescent == pytest.approx(10e-6)
    assert amplifier.pmos_current[[0, 1000, -1]] == pytest.approx([2.0, 1.0, 0.0], abs=1e-9)
    assert amplifier.nmos_current[[0, 1000, -1]] == pytest.approx([0.0, 1.0, 2.0], abs=1e-9)


def test_each_side_carries_its_own_limit():
    # 20 uA of source limit and 30 uA of sink limit balance at 12 uA a side
    amplifier = single_pole(limit=20e-6, sink=30e-6)
    assert amplifier.quiescent == pytest.approx(12e-6)
    assert amplifier.quiescent * amplifier.pmos_current[[0, -1]] == pytest.approx([20e-6, 0.0], abs=1e-12)
    assert amplifier.quiescent * amplifier.nmos_current[[0, -1]] == pytest.approx([0.0, 30e-6], abs=1e-12)


def test_transconductance_of_a_square_law_diode():
    # I = ((V - 0.5)/0.2)^2 of its quiescent current, so gm follows the square root of I
    gate = np.linspace(0.5, 0.84, 341)
    current = ((gate - 0.5) / 0.2) ** 2
    grid, ratio = equations.transconductance_ratio(current, gate)
    assert np.interp([0.25, 1.0, 2.25], grid, ratio) == pytest.approx([0.5, 1.0, 1.5], rel=1e-2)


def test_transconductance_of_a_pmos_diode_in_weak_inversion():
    # the gate falls as the current rises, and gm follows I
    current = np.linspace(0.0, 2.0, 201)
    gate = 1.0 - 0.035 * np.log(np.maximum(current, 1e-6))
    grid, ratio = equations.transconductance_ratio(current, gate)
    assert np.interp([0.1, 0.5, 1.8], grid, ratio) == pytest.approx([0.1, 0.5, 1.8], rel=2e-2)


def test_transconductance_needs_the_quiescent_current_and_a_moving_gate():
    with pytest.raises(ValueError):
        equations.transconductance_ratio(np.linspace(0.0, 0.8, 81), np.linspace(0.9, 0.7, 81))
    with pytest.raises(ValueError):
        equations.transconductance_ratio(np.linspace(0.0, 2.0, 201), np.full(201, 0.8))


# gain

def test_finite_gain_at_both_ends():
    gains = (60.0, 60.0, 60.0)
    assert equations.finite_gain_error(1.3, held.LEVELS, gains, 0.9) == pytest.approx(-0.4 / 900, rel=1e-6)
    assert equations.finite_gain_error(0.5, held.LEVELS, gains, 0.9) == pytest.approx(0.4 / 900, rel=1e-6)


def test_finite_gain_takes_the_gain_along_the_path():
    # 1/A falls linearly in dB from 40 dB at 0.5 V to 80 dB at 1.3 V, so the mean over 0.9 to 1.3 V
    # is that of 60 to 80 dB
    gains = (40.0, 60.0, 80.0)
    path = np.linspace(60, 80, 100001)
    expected = -0.4 * np.mean(10 ** (-path / 20))
    assert equations.finite_gain_error(1.3, held.LEVELS, gains, 1.0) == pytest.approx(expected, rel=1e-4)


def test_coupling_error():
    assert equations.coupling_error(1.3, 1e-15, 2e-12) == pytest.approx(-0.2e-3)
    assert equations.coupling_error(0.5, 1e-15, 2e-12) == pytest.approx(0.2e-3)


def test_feedback_factor():
    assert equations.feedback_factor(2e-12, 0.2e-12) == pytest.approx(2 / 2.2)


def test_gain_error_pct_of_the_blocks():
    # 1/(A beta) with 60 dB and beta = 2/2.2 is 0.11 %
    assert held.gain_error_pct(known_blocks()) == pytest.approx(100 * 2.2 / 2 / 1000, rel=1e-6)


# offset

def test_pedestal_of_electrons_raises_the_output():
    assert equations.pedestal(-8e-15, 2e-12) == pytest.approx(4e-3)
    assert equations.pedestal(8e-15, 2e-12) == pytest.approx(-4e-3)


def test_injected_charge_returns_the_open_capacitance():
    assert equations.injected_charge(-7e-15, 7e-15, -0.1) == pytest.approx(-7.7e-15)
    assert equations.injected_charge(-7e-15, 7e-15, 0.1) == pytest.approx(-6.3e-15)


def test_track_residue_is_the_kick_at_the_start_and_gone_late():
    kick = 0.4 * 2e-12 / 22e-12
    assert equations.track_residue(1.3, 2e-12, 20e-12, 10e6, 75.0, 0.0) == pytest.approx(kick)
    assert equations.track_residue(0.5, 2e-12, 20e-12, 10e6, 75.0, 0.0) == pytest.approx(-kick)
    assert abs(equations.track_residue(1.3, 2e-12, 20e-12, 10e6, 75.0, 1e-6)) < 1e-12


def test_residue_error():
    assert equations.residue_error(1e-3, 0.9) == pytest.approx(-1e-3 / 0.9)


def test_injection_from_the_cases():
    blocks_ = known_blocks()
    assert blocks_.injection(0.5, 1.3) == -8e-15
    assert blocks_.injection(1.3, 0.5) == -7e-15


def test_injection_between_the_cases_follows_the_level():
    blocks_ = known_blocks()
    assert blocks_.injection(0.9, 0.9) == pytest.approx(-7.5e-15)
    assert blocks_.injection(0.9, 1.1) == pytest.approx(-7.75e-15)


def test_injection_needs_two_levels():
    with pytest.raises(ValueError):
        replace(known_blocks(), injected={(0.5, 1.3): -8e-15}).injection(0.9, 0.9)
    with pytest.raises(ValueError):
        replace(known_blocks(), injected={(0.5, 1.3): -8e-15, (0.9, 1.3): -7e-15}).injection(0.9, 0.9)


# held output

def test_held_error_once_settled():
    blocks_ = known_blocks()
    beta = 2 / 2.2
    expected = 8e-15 / 2e-12 - 0.4 / (1000 * beta)
    assert held.held_error(blocks_, 0.5, 1.3, 600e-9) == pytest.approx(expected, abs=2e-6)


def test_settling_time_takes_the_slower_step_both_ways():
    # the slower output current is the sink in one case and the source in the other
    slow_down = known_blocks(sources=(140e-6,) * 3, sinks=(60e-6,) * 3)
    slow_up = known_blocks(sources=(60e-6,) * 3, sinks=(140e-6,) * 3)
    even = known_blocks()
    assert held.settling_time(slow_down) > held.settling_time(even) + 10e-9
    # the pedestal adds about 1 % to the step up
    assert held.settling_time(slow_up) == pytest.approx(held.settling_time(slow_down), rel=2e-2)


def test_largest_difference_in_both_orders():
    model = {"rise": 3.0, "fall": 4.0}
    assert held.largest_difference(model, {"rise": 3.1, "fall": 4.5}) == pytest.approx(0.5)
    assert held.largest_difference(model, {"rise": 3.5, "fall": 4.1}) == pytest.approx(0.5)
    assert held.largest_difference(model, {"rise": 2.4, "fall": 4.0}) == pytest.approx(0.6)


def test_largest_difference_needs_the_same_samples():
    with pytest.raises(ValueError):
        held.largest_difference({"rise": 3.0}, {"rise": 3.0, "fall": 4.0})


# noise

def test_closed_loop_noise_of_white_density():
    # a white density through s^2 + p2 s + K p2 integrates to K/4 per unit density squared
    first, second = equations.loop_poles(10e6, 70.0)
    pole = -(first + second).real
    unity = (first * second).real / pole
    frequency = np.logspace(0, 12, 200001)
    rms = equations.closed_loop_noise(frequency, np.full(frequency.size, 20e-9), 10e6, 70.0)
    assert rms == pytest.approx(20e-9 * math.sqrt(unity / 4), rel=1e-3)


def test_held_noise_is_kt_over_c_alone():
    assert equations.held_noise(27.0, 2e-12, 1.0, 0.0, 0.0) == pytest.approx(45.5e-6, rel=2e-3)


def test_held_noise_adds_the_amplifier_through_beta():
    sampled = equations.held_noise(27.0, 2e-12, 0.5, 0.0, 0.0)
    total = equations.held_noise(27.0, 2e-12, 0.5, 30e-6, 40e-6)
    assert total ** 2 - sampled ** 2 == pytest.approx((50e-6 / 0.5) ** 2, rel=1e-9)


# block outputs

def test_figures_of_a_good_log():
    text = (CASES / "ota_good.log").read_text()
    found = blocks.figures(text, ["gain_05_db", "load_pf", "cs_pf", "hold_fc"], "ota_good.log")
    assert found == {"gain_05_db": 58.5022, "load_pf": 20.4219, "cs_pf": 2.00345, "hold_fc": 9.28435e6}


@pytest.mark.parametrize("case", ["ota_missing.log", "ota_garbled.log", "ota_error.log", "ota_failed_measure.log"])
def test_figures_of_a_bad_log_fail(case):
    with pytest.raises(blocks.BlockError):
        blocks.figures((CASES / case).read_text(), ["gain_05_db", "load_pf", "cs_pf"], case)


def test_noise_density_of_a_good_file():
    frequency, density = blocks.noise_density(CASES / "noise_good.txt")
    assert len(frequency) == 121
    assert density[-1] == pytest.approx(20e-9, rel=1e-3)


@pytest.mark.parametrize("case", ["noise_short.txt", "noise_garbled.txt", "noise_unordered.txt", "none.txt"])
def test_noise_density_of_a_bad_file_fails(case):
    with pytest.raises(blocks.BlockError):
        blocks.noise_density(CASES / case)


def test_transfer_curve_of_a_good_file():
    voltage, current, pmos_gate, nmos_gate = blocks.transfer_curve(CASES / "transfer_good.txt")
    assert len(voltage) == 71 and current[0] > 0 > current[-1]
    assert pmos_gate[0] == pytest.approx(0.727701017) and nmos_gate[-1] == pytest.approx(0.935203579)


@pytest.mark.parametrize("case", ["transfer_reversed.txt", "transfer_without_gates.txt", "transfer_sweeps_differ.txt",
                                  "noise_short.txt", "none.txt"])
def test_transfer_curve_of_a_bad_file_fails(case):
    with pytest.raises(blocks.BlockError):
        blocks.transfer_curve(CASES / case)


def test_deck_text_takes_the_run_files_and_parameters():
    text = blocks.deck_text("ron", "/run/header.spice", "/run/cells.spice", {"level": 1.3})
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".param level=1.3"
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "$SIGNOFF" not in text


def test_missing_deck_fails():
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("none", "h", "n", {})


# netlist figures

def test_capacitance_on_a_net_of_the_extracted_cell():
    path = CASES / "netlist.spice"
    assert blocks.capacitance(path, "ota", "inn", "out") == pytest.approx(0.4e-15)
    assert blocks.net_capacitance(path, "ota", "inn", excluded=("out",)) == pytest.approx(4e-15)
    assert blocks.net_capacitance(path, "ota", "inn") == pytest.approx(4.4e-15)


def test_missing_cell_or_net_fails():
    path = CASES / "netlist.spice"
    with pytest.raises(blocks.BlockError):
        blocks.capacitance(path, "bias", "inn", "out")
    with pytest.raises(blocks.BlockError):
        blocks.capacitance(path, "ota", "x", "out")
    with pytest.raises(blocks.BlockError):
        blocks.net_capacitance(CASES / "none.spice", "ota", "inn")


def test_instance_size_inside_a_cell_and_at_the_top():
    path = CASES / "schematic.spice"
    assert blocks.instance_size(path, "xcs", "fliparound") == (31.5, 20.0)
    assert blocks.instance_size(path, "xdac") == (12.0, 31.5)
    with pytest.raises(blocks.BlockError):
        blocks.instance_size(path, "xnone", "fliparound")


# records

def test_spectrum_of_a_known_distortion():
    times = np.arange(records.SAMPLES) / records.SAMPLE_RATE
    phase = 2 * math.pi * records.TONE * times
    values = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(2 * phase) + 0.04e-3 * np.sin(3 * phase)
    found = records.spectrum_figures(values)
    assert found["hd2_db"] == pytest.approx(-60.0, abs=0.01)
    assert found["hd3_db"] == pytest.approx(-80.0, abs=0.01)
    assert found["sinad_db"] == pytest.approx(-10 * math.log10(1e-6 + 1e-8), abs=0.01)


def test_spectrum_counts_added_noise():
    times = np.arange(records.SAMPLES) / records.SAMPLE_RATE
    values = 0.4 * np.sin(2 * math.pi * records.TONE * times)
    # a 0.4 V sine has 80 mV^2 of power, so 0.4 mV rms of noise sits 57 dB below it
    assert records.spectrum_figures(values, 0.4e-3)["sinad_db"] == pytest.approx(10 * math.log10(0.08 / 0.16e-6), abs=0.01)


def test_harmonic_bins_fold():
    assert records.harmonic_bin(14, 128) == 14
    assert records.harmonic_bin(70, 128) == 58
    assert records.harmonic_bin(140, 128) == 12


def test_read_log_of_a_missing_run_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_log(CASES / "none.log", ["gain_05_db"])


# bench

def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_sampler_wiring_leaves_out_what_the_switch_decks_count():
    print("model: the sampler's X and B wiring, less each switch's own b wiring")
    path = Path("tests/cases/model/sampler_wiring.spice")
    wiring = bench.sampler_wiring(path)
    assert wiring["cxb"] == pytest.approx(90e-15)
    assert wiring["cx"] == pytest.approx(2.5e-15)
    assert wiring["cb"] == pytest.approx(17e-15)
    assert bench.netlist_figures(path)["cxv"] == pytest.approx(1.1e-15)


def test_sampler_wiring_without_the_sampler_fails():
    print("model: a netlist with no extracted sampler")
    with pytest.raises(blocks.BlockError):
        bench.sampler_wiring(Path("tests/cases/model/schematic.spice"))
