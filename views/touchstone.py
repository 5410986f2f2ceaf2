# ==============================================================================
# touchstone.py: S-parameter and noise figure views per corner and mode
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from measure.benches import noise_figure_db, noise_parameters, noise_runs
from measure.files import MeasureError, read_wrdata
from model import params as parameter_file
from model.network import ModelError
from model.predict import model_network

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
RUNS = "build/signoff/pail.sim.{bench}/spec/{bench}"
NOISE_RUNS = "build/signoff/views.sim.{bench}/spec/{bench}"
OUT = Path("build/views")
Z0 = 50.0

# transistor views: S-parameter run and file, noise run and file, noise
# parameter run, mode
TRANSISTORS = {
    "pail_{corner}":     ("sparam", "sparam.txt", "noise", "noise.txt", "noise_params", "high"),
    "pail_{corner}_low": ("lowgain", "sparam_low.txt", "noise_low", "noise_low.txt", "noise_params_low", "low"),
}

# model views: parameter file of the model bench
MODEL = {
    "pail_model_{corner}":     ("params.json", "high"),
    "pail_model_{corner}_low": ("params_low.json", "low"),
}


def two_port(path):
    table = read_wrdata(path, "frequency")
    s = np.empty((len(table.scale), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = table.complex(f"s_{row}_{column}")
    frequency = skrf.Frequency.from_f(table.scale, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def noise_figure(path):
    table = read_wrdata(path, "frequency")
    return np.column_stack((table.scale, noise_figure_db(table.real("inoise_spectrum"))))


def transistor_view(runs, noise_template, corner, sparam_bench, sparam_file, noise_bench, noise_file,
                    params_bench, mode):
    network = two_port(Path(runs.format(bench=sparam_bench)) / corner / sparam_file)
    network.comments = (f"PAIL S-parameters from bench/{sparam_bench}.sp at corner {corner}, "
                        f"{mode}-gain mode, drawn blocks simulated from their extracted layout; "
                        f"noise parameters from bench/{params_bench}.sp")
    nf = noise_figure(Path(runs.format(bench=noise_bench)) / corner / noise_file)
    frequency, sources, inoise = noise_runs(Path(noise_template.format(bench=params_bench)) / corner,
                                            params_bench)
    fmin, yopt, rn = noise_parameters(frequency, sources, inoise)
    return network, nf, (frequency, fmin, yopt, rn)


def noise_block(frequency, fmin, yopt, rn):
    """Touchstone version 1 noise parameter lines: frequency, NFmin in dB,
    magnitude and angle of the optimum source reflection, Rn over Z0."""
    gamma = (1 / Z0 - yopt) / (1 / Z0 + yopt)
    lines = ["! Noise parameters: frequency (Hz), NFmin (dB), |Gamma opt|, angle Gamma opt (deg), Rn/Z0"]
    for f, factor, g, resistance in zip(frequency, fmin, gamma, rn):
        lines.append(f"{f:.6e} {10 * np.log10(factor):.4f} {abs(g):.5f} {np.degrees(np.angle(g)):.3f} "
                     f"{resistance / Z0:.5f}")
    return "\n".join(lines) + "\n"


def model_view(runs, corner, params_file, mode):
    network, nf = model_network(parameter_file.load(Path(runs.format(bench="model")) / corner / params_file))
    network.comments = (f"PAIL model prediction at corner {corner}, {mode}-gain mode, from the "
                        "model bench's block runs on the extracted core")
    return network, np.column_stack((network.f, nf))


def write_view(name, network, nf, out, noise=None):
    network.write_touchstone(out / f"{name}.s2p", skrf_comment=False)
    if noise is not None:
        with open(out / f"{name}.s2p", "a") as handle:
            handle.write(noise_block(*noise))
    np.savetxt(out / f"{name}_nf.csv", nf, fmt=("%.6e", "%.4f"), delimiter=",",
               header="frequency_hz,nf_290k_db", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Touchstone and noise figure views of PAIL.")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--runs", default=RUNS, help="run folders, one per bench, with {bench} in the path")
    parser.add_argument("--noise-runs", default=NOISE_RUNS,
                        help="run folders of the noise parameter benches, with {bench} in the path")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    # Read every corner before writing any, so a bad run leaves no partial set.
    views = {}
    try:
        for corner in arguments.corners:
            for name, source in TRANSISTORS.items():
                views[name.format(corner=corner)] = transistor_view(arguments.runs, arguments.noise_runs,
                                                                    corner, *source)
            for name, source in MODEL.items():
                views[name.format(corner=corner)] = model_view(arguments.runs, corner, *source) + (None,)
    except (MeasureError, ModelError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, (network, nf, noise) in views.items():
        write_view(name, network, nf, arguments.out, noise)
        print(f"views: {arguments.out}/{name}.s2p, {name}_nf.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
