# ==============================================================================
# touchstone.py: S-parameter and noise figure views per corner
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from measure.benches import noise_figure_db
from measure.files import MeasureError, read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SPARAM = Path("build/signoff/pail.sim.sparam/spec/sparam")
NOISE = Path("build/signoff/pail.sim.noise/spec/noise")
OUT = Path("build/views")
Z0 = 50.0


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


def write_views(corner, network, nf, out):
    network.comments = (f"PAIL S-parameters from bench/sparam.sp at corner {corner}, "
                        "drawn core simulated from its extracted layout")
    network.write_touchstone(out / f"pail_{corner}.s2p", skrf_comment=False)
    np.savetxt(out / f"pail_{corner}_nf.csv", nf, fmt=("%.6e", "%.4f"), delimiter=",",
               header="frequency_hz,nf_290k_db", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Touchstone and noise figure views of PAIL.")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--sparam", type=Path, default=SPARAM, help="sparam runs, one folder per corner")
    parser.add_argument("--noise", type=Path, default=NOISE, help="noise runs, one folder per corner")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    # Read every corner before writing any, so a bad run leaves no partial set.
    try:
        views = {corner: (two_port(arguments.sparam / corner / "sparam.txt"),
                          noise_figure(arguments.noise / corner / "noise.txt"))
                 for corner in arguments.corners}
    except MeasureError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for corner, (network, nf) in views.items():
        write_views(corner, network, nf, arguments.out)
        print(f"views: {arguments.out}/pail_{corner}.s2p, pail_{corner}_nf.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
