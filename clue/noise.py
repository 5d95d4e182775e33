"""Input-referred noise by hand."""

import math

BOLTZMANN = 1.380649e-23
# The kit's holistic thermal-noise model (tnoimod 1) puts the NMOS well above the long-channel
# 2/3 at these lengths and the PMOS a little below it, so one round figure stands for both
GAMMA = 1.0
# Range of the simulated noise power over the hand figure.  The hand figure leaves out flicker
# noise and takes gamma = 1, which together put it under the simulation, so the power may exceed
# it but not fall below it, and twice or half the power falls outside.
POWER_RANGE = (1.0, 2.0)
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


def compare(simulated, hand, power_range=POWER_RANGE):
    """Ratio of simulated to hand noise power; raises NoiseError when it lies outside the range."""
    for label, value in (("simulated", simulated), ("hand", hand)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"the {label} noise density is {value!r}, not a positive number")
    ratio = (simulated / hand) ** 2
    low, high = power_range
    if not low <= ratio <= high:
        raise NoiseError(f"simulated {simulated * 1e9:.2f} nV/rtHz has {ratio:.3f} times the power of the hand "
                         f"figure {hand * 1e9:.2f} nV/rtHz, outside {low:g} to {high:g}")
    return ratio
