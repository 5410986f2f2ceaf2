# ==============================================================================
# predict.py: PAIL's gain, match, noise figure and IIP3 from its blocks
# ==============================================================================

import numpy as np

from .equations import (R_SOURCE, available_power_dbm, cascade_intercept_amplitude,
                        intercept_amplitude)
from .network import ModelError, pail_network, source_analysis

INTERCEPT_HZ = 900e6
STAGE_INPUTS = {"input": None, "combiner": "y1", "driver": "z"}
STAGE_OUTPUTS = {"input": "y1", "combiner": "z", "driver": "out"}


def index_at(grid, frequency):
    """Index of the grid point at this frequency; there must be one."""
    grid = np.asarray(grid)
    k = int(np.argmin(abs(grid - frequency)))
    if abs(grid[k] - frequency) > 1e-6 * frequency:
        raise ModelError(f"no point at {frequency / 1e6:g} MHz")
    return k


def stage_loads(params, frequency=INTERCEPT_HZ):
    """Resistance that the rest of PAIL presents at each stage's output at the
    intercept frequency (1/Re of its admittance), for the stages' DC sweeps."""
    k = index_at(params["frequency_hz"], frequency)
    loads = {}
    for stage, nodes in (("input", ["y1", "y2"]), ("combiner", ["z"]), ("driver", ["out"])):
        network = pail_network(params, k, leave_out=stage)
        # nodes that only this stage drove keep a negligible conductance
        for node in network.nodes:
            network.admittance(node, None, 1e-12)
        for node in nodes:
            conductance = (1 / network.impedance()[network.index[node], network.index[node]]).real
            loads[f"r_load_{node}"] = 1 / conductance if conductance > 1e-9 else 1e9
    return loads


def small_signal(params):
    """S21, S11 and noise figure at every frequency of the parameters."""
    rows = []
    for k, frequency in enumerate(params["frequency_hz"]):
        result = source_analysis(pail_network(params, k), "rfin", {"rfout": 1.0})
        z_in = result["z_in"]
        rows.append({
            "frequency": frequency,
            "s21_db": 20 * np.log10(abs(2 * result["gain"])),
            "s11_db": 20 * np.log10(abs((z_in - R_SOURCE) / (z_in + R_SOURCE))),
            "nf_db": 10 * np.log10(result["noise_factor"]),
            "referred": result["referred"],
        })
    return rows


def intercept(params, frequency=INTERCEPT_HZ):
    """Input IP3 by the cascade formula. Each stage's intercept comes from the
    Taylor coefficients of its loaded transfer; the gains between stages are
    the network's at the intercept frequency. The first stage's input is the
    source EMF, so the result is the available power of the source."""
    network = pail_network(params, index_at(params["frequency_hz"], frequency))
    column = network.impedance()[:, network.index["rfin"]] / R_SOURCE
    voltage = {node: column[network.index[node]] for node in network.nodes}
    voltage[None] = 1.0

    amplitudes, gains, stage_alone = [], [], {}
    ahead = 1.0
    for stage in STAGE_OUTPUTS:
        coefficients = params["stages"][stage]
        amplitude = intercept_amplitude(coefficients["a1"], coefficients["a3"])
        amplitudes.append(amplitude)
        stage_alone[stage] = available_power_dbm(amplitude / ahead)
        gain = voltage[STAGE_OUTPUTS[stage]] / voltage[STAGE_INPUTS[stage]]
        gains.append(gain)
        ahead *= abs(gain)

    total = cascade_intercept_amplitude(amplitudes, gains[:-1])
    return {"iip3_dbm": available_power_dbm(total), "stage_iip3_dbm": stage_alone,
            "gains": gains}
