# ==============================================================================
# network.py: nodal small-signal and noise model of PAIL
# ==============================================================================
"""Each block enters as the admittance matrix measured at its ports and as
the noise currents measured into its shorted ports. Kirchhoff's current law at
every node gives one matrix; its inverse carries the source and every noise
current to the output. With the capacitances set to zero and ideal blocks, the
result is the closed form of equations.py (tests/test_model.py checks this)."""

import numpy as np
from scipy import linalg

from .equations import R_SOURCE, noise_factor, thermal_current_psd

R_LOAD = 50.0

# the benches' bond wire from the supply pin to the die's vdd
BOND_HENRY = 1e-9
BOND_OHMS = 0.1


class ModelError(Exception):
    pass


# ==============================================================================
# Generic nodal network
# ==============================================================================

class Network:
    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        self.sources = []
        self._impedance = None

    def _at(self, node):
        if node not in self.index:
            raise ModelError(f"no node '{node}' in the network")
        return self.index[node]

    def admittance(self, a, b, value):
        """Two-terminal admittance; b = None is ground."""
        i = self._at(a)
        self.matrix[i, i] += value
        if b is not None:
            j = self._at(b)
            self.matrix[j, j] += value
            self.matrix[i, j] -= value
            self.matrix[j, i] -= value
        self._impedance = None

    def transconductance(self, output, control, gm):
        """Current gm * v(control) drawn from node output to ground."""
        self.matrix[self._at(output), self._at(control)] += gm
        self._impedance = None

    def block(self, ports, matrix):
        """Admittance matrix of a block, measured with its other ports shorted."""
        where = [self._at(port) for port in ports]
        self.matrix[np.ix_(where, where)] += matrix
        self._impedance = None

    def noise(self, name, a, b, psd):
        """Noise current (A^2/Hz) into node a and out of node b (None: ground)."""
        if not psd >= 0:
            raise ModelError(f"noise source {name} has PSD {psd}, it must be zero or more")
        self.sources.append((name, [(a, b)], np.array([[psd]])))

    def correlated_noise(self, name, ports, matrix):
        """Noise currents into the ports with correlation matrix <i_m conj(i_n)>."""
        self.sources.append((name, [(port, None) for port in ports], np.asarray(matrix)))

    # --------------------------------------------------------------------------
    # Solutions
    # --------------------------------------------------------------------------
    def impedance(self):
        if self._impedance is None:
            try:
                self._impedance = linalg.inv(self.matrix)
            except linalg.LinAlgError:
                raise ModelError("the nodal matrix is singular") from None
            except ValueError:
                raise ModelError("the nodal matrix holds NaN or inf") from None
        return self._impedance

    def transfer(self, a, b, output):
        """Output voltage per unit current into a and out of b; output maps nodes to weights."""
        z = self.impedance()
        total = 0j
        for node, weight in output.items():
            row = z[self._at(node)]
            total += weight * (row[self._at(a)] - (row[self._at(b)] if b is not None else 0))
        return total

    def contributions(self, output):
        """Output noise PSD of each source, V^2/Hz."""
        parts = {}
        for name, pairs, matrix in self.sources:
            gain = np.array([self.transfer(a, b, output) for a, b in pairs])
            parts[name] = float(np.real(gain @ matrix @ gain.conj()))
        return parts


def source_analysis(network, source_node, output, rs=R_SOURCE):
    """Gain from the source EMF behind rs, input impedance, and input-referred noise.
    The network must already hold rs at source_node; rs itself is noiseless."""
    gain = network.transfer(source_node, None, output) / rs
    if gain == 0:
        raise ModelError("no gain from the source to the output")
    parts = network.contributions(output)
    referred = {name: value / abs(gain) ** 2 for name, value in parts.items()}
    z_node = network.impedance()[network.index[source_node], network.index[source_node]]
    z_in = 1 / (1 / z_node - 1 / rs)
    return {
        "gain": gain,
        "z_in": z_in,
        "referred": referred,
        "noise_factor": noise_factor(sum(referred.values()), rs),
    }


# ==============================================================================
# PAIL from its block parameters
# ==============================================================================

def inverter_parts(y, noise, k, temperature):
    """One inverter of the pair from the input stage's port admittances (x, y1, y2).
    Its feedback admittance couples x and y_k; what remains is its transconductance
    and output admittance. The feedback resistor's thermal noise is split off from
    the short-circuit noise at y_k, and the rest is the inverter's transistors."""
    feedback = -y[0, k]
    gm = y[k, 0] - y[0, k]
    output = y[k, k] - feedback
    rf_noise = thermal_current_psd(feedback.real, temperature)
    transistors = noise[k] - rf_noise
    if transistors < 0:
        raise ModelError(f"inverter {k}: short-circuit noise {noise[k]:.3g} A^2/Hz is below its "
                         f"feedback resistor's {rf_noise:.3g}")
    return {"gm": gm, "go": output, "feedback": feedback,
            "rf_noise": rf_noise, "transistor_noise": transistors}


def input_noise(y, noise, temperature):
    """Noise sources of the input stage: Rf1 and Rf2 between x and their outputs,
    the inverters' transistors at y1 and y2, and what is left at x (gate noise,
    bias resistors through the coupling capacitors)."""
    sources = []
    left_at_x = noise[0]
    for k, node in ((1, "y1"), (2, "y2")):
        parts = inverter_parts(y, noise, k, temperature)
        sources.append((f"input.rf{k}", "x", node, parts["rf_noise"]))
        sources.append((f"input.inverter{k}", node, None, parts["transistor_noise"]))
        left_at_x -= parts["rf_noise"]

    # a remainder within 2% of the port's noise is rounding
    if left_at_x < -0.02 * noise[0]:
        raise ModelError(f"input stage: noise at x {noise[0]:.3g} A^2/Hz is below its two "
                         "feedback resistors'")
    sources.append(("input.x", "x", None, max(left_at_x, 0.0)))
    return sources


def pail_network(params, k, leave_out=None):
    """Whole amplifier at frequency index k, with the source and load resistors
    and the bond wire. leave_out names a block to omit, to find its load."""
    blocks = {name: block for name, block in params["blocks"].items() if name != leave_out}
    temperature = params["temperature_k"]
    nodes = []
    for block in params["blocks"].values():
        nodes += [port for port in block["ports"] if port not in nodes]
    network = Network(nodes)
    network.admittance("rfin", None, 1 / R_SOURCE)
    network.admittance("rfout", None, 1 / R_LOAD)
    if "vdd" in network.index:
        omega = 2 * np.pi * params["frequency_hz"][k]
        bond = 1 / (BOND_OHMS + 1j * omega * BOND_HENRY)
        network.admittance("vdd", None, bond)
        network.noise("bond_wire", "vdd", None, thermal_current_psd(bond.real, temperature))

    for name, block in blocks.items():
        network.block(block["ports"], block["y"][k])

    # noise currents
    for name, block in blocks.items():
        noise = block["noise"][k]
        if name == "passives":
            # A passive network at one temperature has the short-circuit noise
            # correlation 4kT Re(Y); its ports' noise currents are far from
            # independent (each MIM's series resistance feeds two ports).
            y = block["y"][k]
            network.correlated_noise(name, block["ports"],
                                     thermal_current_psd((y + y.conj().T) / 2, temperature))
            continue
        if name == "input":
            for source in input_noise(block["y"][k], noise, temperature):
                network.noise(*source)
            ports, noise = block["ports"][3:], noise[3:]
        else:
            ports = block["ports"]
        for port, psd in zip(ports, noise):
            network.noise(f"{name}.{port}", port, None, psd)
    return network
