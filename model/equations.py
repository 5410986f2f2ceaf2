# ==============================================================================
# equations.py: closed forms of the noise-canceling inverter pair
# ==============================================================================
"""Equations of chapter 2 of "Cryogenic Microwave Electronics and Measurement
Systems for Quantum Computing Applications" (master's thesis, National Taiwan
University, 2024), sections 2.2.1 to 2.2.3, numbered as there. They hold at low
frequency for identical inverters whose two transistors are lumped into one gm
and one ro; network.py extends them with every capacitance of the blocks."""

import numpy as np

from measure.benches import BOLTZMANN, R_SOURCE, T0, available_power_dbm  # noqa: F401


# ==============================================================================
# Single shunt-feedback inverter (section 2.2.1)
# ==============================================================================

def inverter_gain(gm, ro, rf):
    """Equation 2.1, x to y."""
    return -(gm * rf - 1) * ro / (ro + rf)


def inverter_input_resistance(gm, ro, rf):
    """Equation 2.2."""
    return (ro + rf) / (1 + gm * ro)


def inverter_noise_factor(gm, rf, gamma, rs=R_SOURCE):
    """Equations 2.6 to 2.8, source and inverter at one temperature."""
    feedback = rf * (gm * rs + 1) ** 2 / (rs * (gm * rf - 1) ** 2)
    transistors = gamma * gm * (rf + rs) ** 2 / (rs * (gm * rf - 1) ** 2)
    return 1 + feedback + transistors


# ==============================================================================
# Inverter pair with an ideal unity summer (sections 2.2.2 and 2.2.3)
# ==============================================================================

def pair_noise_factor(gm, rf, gamma, rs=R_SOURCE):
    """Equations 2.15 and 2.16 in 2.8, source and pair at one temperature."""
    feedback = rf * (2 * gm * rs + 1) ** 2 / (2 * rs * (gm * rf - 1) ** 2)
    transistors = gamma * gm * (rf + 2 * rs) ** 2 / (2 * rs * (gm * rf - 1) ** 2)
    return 1 + feedback + transistors


def canceling_gain(rf, zs):
    """Equation 2.17: auxiliary gain that cancels the core inverter's transistors.
    zs is the impedance from the core inverter's input node to the outside."""
    return -(rf + zs) / zs


# ==============================================================================
# Noise figure
# ==============================================================================

def thermal_current_psd(conductance, temperature):
    """Short-circuit noise current of a conductance, A^2/Hz."""
    return 4 * BOLTZMANN * temperature * conductance


def noise_factor(input_noise_psd, rs=R_SOURCE):
    """Noise factor of an input-referred noise voltage (V^2/Hz) against a 290 K source,
    as the noise bench forms it."""
    return 1 + input_noise_psd / (4 * BOLTZMANN * T0 * rs)


def to_db(factor):
    return 10 * np.log10(factor)


# ==============================================================================
# Third-order intercept
# ==============================================================================

def im3_ratio(fundamental, im3, first, second):
    """IM3 of a stage over its fundamental per volt squared of drive, with the
    drive's phases taken out: for y = a1 x + a3 x^3 it is 3 a3 / (4 a1). first
    is the tone next to the IM3 product, second the other one."""
    return im3 / (fundamental * first * np.conj(second))


def cascade_intercept_amplitude(ratios, gains, bounds=None):
    """Source amplitude at the third-order intercept of stages in cascade: each
    stage's IM3 ratio is referred to the source by the square of its input's
    gain, and the stages add with their phases. A ratio that is only a bound
    adds in magnitude, as if in phase with the rest."""
    bounds = bounds or [False] * len(ratios)
    if not len(ratios) == len(gains) == len(bounds):
        raise ValueError("one gain and one bound flag are needed for each stage")
    terms = [ratio * abs(gain) ** 2 for ratio, gain in zip(ratios, gains)]
    total = (abs(sum(term for term, bound in zip(terms, bounds) if not bound))
             + sum(abs(term) for term, bound in zip(terms, bounds) if bound))
    if total == 0:
        raise ValueError("no stage has any IM3")
    return 1 / np.sqrt(total)
