# ==============================================================================
# plots.py: datasheet curves from the last sign-off run
# ==============================================================================
"""Draws doc/img/*.png from build/signoff/pail/spec after `make signoff`."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.benches import noise_figure_db
from measure.files import read_wrdata
from measure.signals import db20

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
RUN = Path("build/signoff/pail/spec")
OUT = Path("doc/img")


def sparam_plot():
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = read_wrdata(RUN / "sparam" / corner / "sparam.txt", "frequency")
        frequency = table.scale / 1e6
        axis.semilogx(frequency, db20(table.complex("s_2_1")), label=f"S21 {corner}")
        axis.semilogx(frequency, db20(table.complex("s_1_1")), "--", label=f"S11 {corner}")
    axis.axvspan(300, 1000, color="0.9")
    axis.set(xlim=(10, 10000), ylim=(-30, 30), xlabel="frequency (MHz)", ylabel="dB",
             title="S21 and S11, extracted core, signoff run")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "sparam.png", dpi=100)


def noise_plot():
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = read_wrdata(RUN / "noise" / corner / "noise.txt", "frequency")
        axis.plot(table.scale / 1e6, noise_figure_db(table.real("inoise_spectrum")), label=corner)
    axis.axhline(4.0, color="k", linewidth=0.8)
    axis.set(xlabel="frequency (MHz)", ylabel="NF (dB, 290 K source)",
             title="Noise figure, extracted core, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=100)


if __name__ == "__main__":
    if not RUN.is_dir():
        sys.exit(f"plots: {RUN} is missing, run `make signoff` first")
    OUT.mkdir(parents=True, exist_ok=True)
    sparam_plot()
    noise_plot()
