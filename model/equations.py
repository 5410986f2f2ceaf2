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

def intercept_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a2 x^2 + a3 x^3."""
    return np.sqrt(4.0 / 3.0 * abs(a1 / a3))


def cascade_intercept_amplitude(amplitudes, gains):
    """Cascade formula, in amplitudes at the first stage's input: stage k's
    intercept is divided by the voltage gain of every stage before it."""
    if len(gains) != len(amplitudes) - 1:
        raise ValueError("one gain is needed between each two stages")
    inverse = 0.0
    ahead = 1.0
    for index, amplitude in enumerate(amplitudes):
        inverse += (ahead / amplitude) ** 2
        if index < len(gains):
            ahead *= abs(gains[index])
    return 1 / np.sqrt(inverse)
