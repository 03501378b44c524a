"""Charge-based model tests"""

import math

import numpy
import pytest

from sizing import characterise, ekv


def test_gm_id_is_half_at_level_eight():
    assert ekv.gm_id_normalised(8.0) == pytest.approx(0.5, abs=1e-12)
    assert ekv.level_from_gm_id(0.5) == pytest.approx(8.0, abs=1e-9)


def test_gm_id_weak_inversion_limit():
    assert ekv.gm_id_normalised(1e-6) == pytest.approx(1.0, abs=1e-6)
    assert ekv.gm_id_normalised(0.0) == 1.0


def test_gm_id_strong_inversion_limit():
    # approaches 2/sqrt(if)
    for level in (1e4, 1e6):
        assert ekv.gm_id_normalised(level) * math.sqrt(level) / 2 == pytest.approx(1.0, rel=0.011)


def test_gm_over_id_in_weak_inversion():
    ut = ekv.thermal_voltage(27)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    assert ekv.gm_over_id(1e-8, 1.25, 27) == pytest.approx(1 / (1.25 * ut), rel=1e-6)


def test_specific_current_and_level():
    # 100 nA per square, 10/0.5 um: IS = 2 uA, so 16 uA is if = 8
    assert ekv.specific_current(100e-9, 10, 0.5) == pytest.approx(2e-6, rel=1e-12)
    assert ekv.inversion_level(16e-6, 100e-9, 10, 0.5) == pytest.approx(8.0, rel=1e-12)
    assert ekv.width_for_level(16e-6, 8.0, 100e-9, 0.5) == pytest.approx(10.0, rel=1e-12)


def test_saturation_voltage_known_value():
    # UT*(0.95*(3-1) + ln 20) at if = 8
    ut = ekv.thermal_voltage(27)
    expected = ut * (0.95 * 2.0 + math.log(20.0))
    assert ekv.saturation_voltage(8.0, 27) == pytest.approx(expected, rel=1e-9)
    assert ekv.saturation_voltage(8.0, 27) == pytest.approx(0.1266, rel=2e-3)


def test_transit_frequency_known_value():
    # mu from ISQ = mu*n*Cox*UT^2/2, then fT = mu*UT/(2*pi*L^2)*2*(sqrt(1+if)-1)
    ut = ekv.thermal_voltage(27)
    cox = ekv.oxide_capacitance("nfet_01v8")
    assert cox == pytest.approx(8.325e-3, rel=1e-3)
    mu = 0.03
    isq = mu * 1.3 * cox * ut * ut / 2
    frequency = ekv.transit_frequency(8.0, isq, 1.3, 1.0, 27, "nfet_01v8")
    expected = mu * ut / (2 * math.pi * 1e-12) * 2 * (3.0 - 1.0)
    assert frequency == pytest.approx(expected, rel=1e-9)
    assert frequency == pytest.approx(493.9e6, rel=1e-3)


def test_composite_ratio():
    assert ekv.composite_ratio(4, 0.5, 3) == pytest.approx(6.0, rel=1e-12)
    assert ekv.composite_ratio(2, 1, 5) == pytest.approx(5 / 3, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: ekv.gm_id_normalised(-1),
    lambda: ekv.gm_id_normalised(float("nan")),
    lambda: ekv.level_from_gm_id(1.2),
    lambda: ekv.specific_current(0, 1, 1),
    lambda: ekv.composite_ratio(1, 1, 0),
    lambda: ekv.composite_ratio(1, 1, 2.5),
    lambda: ekv.oxide_capacitance("nfet_05v0"),
])
def test_bad_arguments_fail(call):
    with pytest.raises(ValueError):
        call()


def synthetic_sweep(n, specific, temp_c):
    """gate voltage against current of the charge-based model, VT0 = 0.4 V"""
    ut = ekv.thermal_voltage(temp_c)
    levels = numpy.logspace(-4, 3, 1500)
    charge = numpy.sqrt(1 + levels)
    pinch = ut * (charge - 2 + numpy.log(charge - 1))
    return 0.4 + n * pinch, specific * levels


def test_fit_recovers_model_parameters():
    gate, current = synthetic_sweep(1.35, 2e-6, 27)
    n, specific, error, plateau = characterise.fit_curve(gate, current, 27)
    assert n == pytest.approx(1.35, abs=0.005)
    assert specific == pytest.approx(2e-6, rel=0.01)
    assert error < 0.01
    assert plateau == pytest.approx(1.35, rel=0.01)


def test_fit_fails_without_strong_inversion():
    gate, current = synthetic_sweep(1.35, 2e-6, 27)
    keep = current < 2e-6
    with pytest.raises(ValueError):
        characterise.fit_curve(gate[keep], current[keep], 27)
