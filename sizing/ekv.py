"""Charge-based transistor model"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

# The normalisation is the charge-based one of Design Methodology for CMOS
# Amplifiers, section 2.1.3: IS = mu*n*Cox*UT^2/2 * W/L. It makes
# gm*n*UT/ID = 2/(1+sqrt(1+if)) exact, and is a quarter of the EKV
# 2*n*mu*Cox*UT^2, so an inversion level here is four times EKV's IC.
SATURATION_CHARGE_RATIO = 0.05

OXIDE_THICKNESS_M = {"nfet_01v8": 4.148e-9, "pfet_01v8": 4.23e-9}


def thermal_voltage(temp_c):
    if temp_c < -273.15:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _check_level(level):
    if not math.isfinite(level) or level < 0:
        raise ValueError(f"inversion level must be finite and >= 0, got {level}")


def gm_id_normalised(level):
    """gm*n*UT/ID at forward inversion level `level`"""
    _check_level(level)
    return 2.0 / (1.0 + math.sqrt(1.0 + level))


def gm_over_id(level, n, temp_c):
    return gm_id_normalised(level) / (n * thermal_voltage(temp_c))


def level_from_gm_id(ratio):
    """inversion level at which gm*n*UT/ID equals `ratio` (0 < ratio <= 1)"""
    if not 0 < ratio <= 1:
        raise ValueError(f"gm*n*UT/ID must lie in (0, 1], got {ratio}")
    return (2.0 / ratio - 1.0) ** 2 - 1.0


def specific_current(isq, width, length):
    """IS of a W/L device from the current per square"""
    if isq <= 0 or width <= 0 or length <= 0:
        raise ValueError(f"ISQ, W and L must be positive, got {isq}, {width}, {length}")
    return isq * width / length


def inversion_level(current, isq, width, length):
    return abs(current) / specific_current(isq, width, length)


def width_for_level(current, level, isq, length):
    """width that puts `current` at inversion level `level`"""
    _check_level(level)
    if level == 0:
        raise ValueError("inversion level 0 needs an infinite width")
    return abs(current) / (level * isq) * length


def saturation_voltage(level, temp_c, epsilon=SATURATION_CHARGE_RATIO):
    """VDSsat where the drain charge is `epsilon` of the source charge

    Design Methodology for CMOS Amplifiers, section 2.1.4, eq. 2.1-10.
    """
    _check_level(level)
    charge = math.sqrt(1.0 + level) - 1.0
    return thermal_voltage(temp_c) * ((1.0 - epsilon) * charge + math.log(1.0 / epsilon))


def oxide_capacitance(device):
    """Cox in F/m^2"""
    try:
        return EPSILON_OX / OXIDE_THICKNESS_M[device]
    except KeyError:
        raise ValueError(f"no oxide thickness for device {device!r}") from None


def mobility(isq, n, temp_c, device):
    """mobility in m^2/Vs from ISQ = mu*n*Cox*UT^2/2"""
    ut = thermal_voltage(temp_c)
    return 2.0 * isq / (n * oxide_capacitance(device) * ut * ut)


def transit_frequency(level, isq, n, length_um, temp_c, device):
    """fT = mu*UT/(2*pi*L^2) * 2*(sqrt(1+if)-1)

    Design Methodology for CMOS Amplifiers, section 2.1.5, eq. 2.1-14.
    """
    _check_level(level)
    if length_um <= 0:
        raise ValueError(f"length must be positive, got {length_um}")
    length = length_um * 1e-6
    mu = mobility(isq, n, temp_c, device)
    base = mu * thermal_voltage(temp_c) / (2 * math.pi * length * length)
    return base * 2.0 * (math.sqrt(1.0 + level) - 1.0)


def composite_ratio(width, length, m):
    """(W/L)EQ of m drain-side units in parallel over one source-side unit

    Design Methodology for CMOS Amplifiers, section 2.2.2.
    """
    if m < 1 or int(m) != m:
        raise ValueError(f"composite m must be a whole number >= 1, got {m}")
    if width <= 0 or length <= 0:
        raise ValueError(f"unit W and L must be positive, got {width}, {length}")
    return width / length * m / (1.0 + m)
