"""Input-referred noise by hand."""

import math

BOLTZMANN = 1.380649e-23
# The kit's holistic thermal-noise model (tnoimod 1) puts the NMOS well above the long-channel
# 2/3 at these lengths and the PMOS a little below it, so one round figure stands for both
GAMMA = 1.0
# Largest ratio of simulated to hand density in either direction, tight enough that a factor
# of 2 falls outside
TOLERANCE = 1.5
DEVICES = ("M1", "M2", "M4", "M5", "M10", "M11")


class NoiseError(ValueError):
    pass


def thermal_density(gm, temp_c, gamma=GAMMA, source="the operating point"):
    """Thermal noise of the pair, the folding sources and the bottom mirror at the input, in V/rtHz.

    gm maps each device name to a dict holding its gm in S, summed over its units.
    """
    values = {}
    for name in DEVICES:
        try:
            value = gm[name]["gm"]
        except (KeyError, TypeError) as error:
            raise NoiseError(f"{source}: no gm for {name}") from error
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{source}: gm of {name} is {value!r}, not a positive number")
        values[name] = value
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NoiseError(f"a temperature of {temp_c} C is below absolute zero")

    # Average each matched pair, then refer the drain currents to the input through gm1
    gm1 = (values["M1"] + values["M2"]) / 2
    gm4 = (values["M4"] + values["M5"]) / 2
    gm10 = (values["M10"] + values["M11"]) / 2
    power = 2 * 4 * BOLTZMANN * kelvin * gamma / gm1 * (1 + gm4 / gm1 + gm10 / gm1)
    return math.sqrt(power)


def compare(simulated, hand, tolerance=TOLERANCE):
    """Ratio of simulated to hand density; raises NoiseError when it lies beyond the tolerance either way."""
    for label, value in (("simulated", simulated), ("hand", hand)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the {label} noise density is {value!r}, not a positive number")
    ratio = simulated / hand
    if not 1 / tolerance <= ratio <= tolerance:
        raise NoiseError(f"simulated {simulated * 1e9:.2f} nV/rtHz is {ratio:.3f} times the hand figure "
                         f"{hand * 1e9:.2f} nV/rtHz, beyond a factor of {tolerance}")
    return ratio
