# ==============================================================================
# predict.py: PAIL's gain, match, noise figure and IIP3 from its blocks
# ==============================================================================

import numpy as np
import skrf
from scipy import linalg

from .equations import R_SOURCE, available_power_dbm, cascade_intercept_amplitude
from .network import R_LOAD, ModelError, pail_network, source_analysis

INTERCEPT_HZ = 900e6

# nodes that each stage's two-tone run drives and reads; the input stage is
# driven by the source itself
STAGE_INPUTS = {"input": [], "combiner": ["y1", "y2"], "driver": ["z"]}
STAGE_OUTPUTS = {"input": "y1", "combiner": "z", "driver": "out"}


def index_at(grid, frequency):
    """Index of the grid point at this frequency; there must be one."""
    grid = np.asarray(grid)
    k = int(np.argmin(abs(grid - frequency)))
    if abs(grid[k] - frequency) > 1e-6 * frequency:
        raise ModelError(f"no point at {frequency / 1e6:g} MHz")
    return k


def node_voltages(params, frequency=INTERCEPT_HZ):
    """Voltage of every node per volt of source EMF, at one frequency."""
    network = pail_network(params, index_at(params["frequency_hz"], frequency))
    column = network.impedance()[:, network.index["rfin"]] / R_SOURCE
    return {node: column[network.index[node]] for node in network.nodes}


def stage_drives(params, emf, frequency=INTERCEPT_HZ):
    """Tone phasors at each stage's driven inputs for a source EMF of this amplitude."""
    voltage = node_voltages(params, frequency)
    return {stage: {node: voltage[node] * emf for node in nodes} for stage, nodes in STAGE_INPUTS.items()}


def port_admittance(network):
    """Admittance matrix of the amplifier at rfin and rfout: the port block of
    the nodal impedance, less the source and load resistors that the network
    carries."""
    ports = [network.index["rfin"], network.index["rfout"]]
    terminated = network.impedance()[np.ix_(ports, ports)]
    try:
        return linalg.inv(terminated) - np.diag([1 / R_SOURCE, 1 / R_LOAD])
    except linalg.LinAlgError:
        raise ModelError("the port impedance matrix is singular") from None


def small_signal(params):
    """S-parameters (through scikit-rf, 50 ohm ports), S21 and S11 in dB and
    noise figure at every frequency of the parameters."""
    rows = []
    for k, frequency in enumerate(params["frequency_hz"]):
        network = pail_network(params, k)
        result = source_analysis(network, "rfin", {"rfout": 1.0})
        s = skrf.network.y2s(port_admittance(network)[None], z0=R_SOURCE)[0]
        rows.append({
            "frequency": frequency,
            "s": s,
            "s21_db": 20 * np.log10(abs(s[1, 0])),
            "s11_db": 20 * np.log10(abs(s[0, 0])),
            "nf_db": 10 * np.log10(result["noise_factor"]),
            "referred": result["referred"],
        })
    return rows


def model_network(params, name="pail_model"):
    """The prediction as a scikit-rf network, with its 50 ohm noise figure."""
    rows = small_signal(params)
    frequency = skrf.Frequency.from_f([row["frequency"] for row in rows], unit="Hz")
    network = skrf.Network(frequency=frequency, s=np.array([row["s"] for row in rows]), z0=R_SOURCE,
                           name=name)
    return network, np.array([row["nf_db"] for row in rows])


def stage_gains(params, frequency=INTERCEPT_HZ):
    """Magnitude of each stage's input per volt of source EMF; the input stage's
    input is the EMF itself."""
    voltage = node_voltages(params, frequency)
    return {stage: abs(voltage[nodes[0]]) if nodes else 1.0 for stage, nodes in STAGE_INPUTS.items()}


def intercept(params, frequency=INTERCEPT_HZ):
    """Input IP3 from the IM3 ratio of each stage's own two-tone run, each
    referred to the source by its input's gain and summed with its phase. The
    worse IM3 side sets the figure, given as the source's available power."""
    gains = stage_gains(params, frequency)
    stages = params["stages"]

    def iip3(names, side):
        amplitude = cascade_intercept_amplitude([stages[name][f"ratio_{side}"] for name in names],
                                                [gains[name] for name in names],
                                                [stages[name][f"bound_{side}"] for name in names])
        return available_power_dbm(amplitude)

    return {"iip3_dbm": min(iip3(list(gains), side) for side in ("low", "high")),
            "stage_iip3_dbm": {name: min(iip3([name], side) for side in ("low", "high")) for name in gains},
            "gains": gains}
