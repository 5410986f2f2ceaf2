# ==============================================================================
# plots.py: datasheet curves from the last sign-off run
# ==============================================================================
"""Draws doc/img/*.png from build/signoff/pail/spec after `make signoff`.

With --run sim, the curves come from the folders of `signoff sim` instead.
"""

import argparse
import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from measure.benches import (BAND_HIGH, BAND_LOW, MHZ, MODE_TONE, MODE_WINDOW, NS, US, WAKE_BURST,
                             WAKE_TONE, WAKE_WINDOW, noise_figure_db, power_down_fall, start_time,
                             windowed_gain)
from measure.files import MeasureError, read_assignments, read_wrdata
from measure.signals import band, covered, db20, resample
from model import params as parameter_file
from model.network import ModelError
from model.predict import small_signal

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
RUNS = {
    "signoff": "build/signoff/pail/spec/{bench}/{corner}",
    "sim":     "build/signoff/pail.sim.{bench}/spec/{bench}/{corner}",
}
OUT = Path("doc/img")

TONE   = 400 * MHZ
CLOCK  = 48 * MHZ
R_LOAD = 50.0


# ==============================================================================
# Run folders and output
# ==============================================================================

def runs(layout, bench):
    """Run folder of each corner that holds one; a corner left out is named."""
    folders = {}
    for corner in CORNERS:
        folder = Path(RUNS[layout].format(bench=bench, corner=corner))
        if folder.is_dir():
            folders[corner] = folder
        else:
            print(f"plots: {bench} has no run at {corner} ({folder})", file=sys.stderr)
    if not folders:
        raise MeasureError(f"no {bench} run at any corner under "
                           f"{RUNS[layout].format(bench=bench, corner='*')}, run `make signoff` first")
    return folders


def save(figure, name):
    # Quantize to a 64-colour palette, which keeps each PNG near a quarter of its
    # full-colour size. The curves need no more colours.
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(OUT / name, optimize=True)


# ==============================================================================
# Small signal and noise
# ==============================================================================

def sparam_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "sparam").items():
        table = read_wrdata(folder / "sparam.txt", "frequency")
        frequency = table.scale / 1e6
        axis.semilogx(frequency, db20(table.complex("s_2_1")), label=f"S21 {corner}")
        axis.semilogx(frequency, db20(table.complex("s_1_1")), "--", label=f"S11 {corner}")
    axis.axvspan(300, 1000, color="0.9")
    axis.set(xlim=(10, 10000), ylim=(-30, 30), xlabel="frequency (MHz)", ylabel="dB",
             title="S21 and S11, extracted blocks, signoff run")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "sparam.png")


def noise_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "noise").items():
        table = read_wrdata(folder / "noise.txt", "frequency")
        axis.plot(table.scale / 1e6, noise_figure_db(table.real("inoise_spectrum")), label=corner)
    axis.axhline(4.0, color="k", linewidth=0.8)
    axis.set(xlabel="frequency (MHz)", ylabel="NF (dB, 290 K source)",
             title="Noise figure, extracted blocks, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png")


# ==============================================================================
# Gain step
# ==============================================================================

def gain_step_plot(layout):
    figure, (axis, step_axis) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for index, (corner, folder) in enumerate(runs(layout, "lowgain").items()):
        color = f"C{index}"
        high = read_wrdata(folder / "sparam_high.txt", "frequency")
        low = read_wrdata(folder / "sparam_low.txt", "frequency")
        x, high_db = band(high.scale, db20(high.complex("s_2_1")), BAND_LOW, BAND_HIGH, f"{high.path} S21")
        _, low_db = band(low.scale, db20(low.complex("s_2_1")), BAND_LOW, BAND_HIGH, f"{low.path} S21")
        axis.plot(x / MHZ, high_db, color=color, label=f"high gain {corner}")
        axis.plot(x / MHZ, low_db, "--", color=color, label=f"low gain {corner}")
        step_axis.plot(x / MHZ, high_db - low_db, color=color, label=corner)
    step_axis.axhline(12.0, color="k", linewidth=0.8)
    axis.set(ylabel="S21 (dB)", title="S21 in both modes, extracted blocks, signoff run")
    step_axis.set(xlabel="frequency (MHz)", ylabel="step (dB)")
    for each in (axis, step_axis):
        each.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    step_axis.legend(fontsize=7, ncol=4)
    save(figure, "gain_step.png")


def mode_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "mode").items():
        table = read_wrdata(folder / "mode.txt", "time")
        ends, gain = windowed_gain(table.scale, table.real("v(src)"), table.real("v(rfout)"),
                                   MODE_TONE, MODE_WINDOW, str(table.path))
        axis.plot(ends / NS, gain, label=corner)
    axis.set(xlabel="end of the 10 ns window (ns)", ylabel="gain of a 400 MHz tone (dB)",
             title="gain_low high from 300 to 650 ns, extracted blocks, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "mode.png")


# ==============================================================================
# Supply rejection
# ==============================================================================

def psrr_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "psrr").items():
        signal = read_wrdata(folder / "psrr_signal.txt", "frequency")
        supply = read_wrdata(folder / "psrr_supply.txt", "frequency")
        _, signal_db = band(signal.scale, db20(signal.complex("gain")), BAND_LOW, BAND_HIGH,
                            f"{signal.path} gain")
        rejection_db = signal_db.min() - db20(supply.complex("gain"))
        axis.semilogx(supply.scale / MHZ, rejection_db, label=corner)

    # limits, 20 to 200 MHz and in band
    axis.hlines(20, 20, 200, color="k", linewidth=1.2, label="limits")
    axis.hlines(40, 300, 1000, color="k", linewidth=1.2)
    axis.axvspan(300, 1000, color="0.9")
    axis.set(xlim=(10, 1200), ylim=(0, 90), xlabel="frequency (MHz)",
             ylabel="in-band S21 less supply gain (dB)",
             title="Supply rejection, extracted blocks, signoff run")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, "psrr.png")


# ==============================================================================
# Transients
# ==============================================================================

def startup_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "startup").items():
        table = read_wrdata(folder / "startup.txt", "time")
        lines = axis.plot(table.scale / US, table.real("i_pail") * 1e3, label=corner)
        references = dict(read_assignments(folder / "startup_ref.txt"))
        if references.get("i_operating", 0) <= 0:
            raise MeasureError(f"{folder / 'startup_ref.txt'}: i_operating missing or not positive")

        # each run's own start point, 90% of its settled current
        start, failure = start_time(table, references["i_operating"])
        if failure is None:
            level = np.interp(start, table.scale, table.real("i_pail"))
            axis.plot(start / US, level * 1e3, "o", color=lines[0].get_color(), markersize=4)

    axis.axvline(30, color="k", linewidth=1.2, label="limit")
    axis.set(xlim=(0, 40), xlabel="time from the start of the 20 us supply ramp (us)",
             ylabel="supply current (mA)",
             title="Start-up supply current, extracted blocks, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, "startup.png")


def wake_plot(layout):
    figure, (current_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in runs(layout, "powerdown").items():
        table = read_wrdata(folder / "powerdown_wake.txt", "time")
        time = table.scale
        edge = power_down_fall(table)
        start, stop = covered(time, edge - 0.5 * US, edge + WAKE_BURST, f"{table.path} wake-up")
        shown = (time >= start) & (time <= stop)
        lines = current_axis.plot((time[shown] - edge) / US, table.real("i_pail")[shown] * 1e3, label=corner)
        burst = (time >= edge) & (time <= stop)
        ends, gain = windowed_gain(time[burst], table.real("v(src)")[burst], table.real("v(rfout)")[burst],
                                   WAKE_TONE, WAKE_WINDOW, f"{table.path} wake-up burst")
        gain_axis.plot((ends - edge) / US, gain, color=lines[0].get_color(), label=corner)
    current_axis.set(ylabel="current into vdd (mA)",
                     title="Wake-up after power_down falls at 0, extracted blocks, signoff run")
    gain_axis.axvline(5, color="k", linewidth=1.2, label="limit")
    gain_axis.set(xlim=(-0.5, WAKE_BURST / US), ylim=(0, 30), xlabel="time from the fall of power_down (us)",
                  ylabel="gain of a 400 MHz tone (dB)")
    for axis in (current_axis, gain_axis):
        axis.grid(True, linewidth=0.3)
    gain_axis.legend(fontsize=8, loc="lower right")
    save(figure, "wake.png")


def aggressor_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs(layout, "aggressor").items():
        table = read_wrdata(folder / "aggressor_tran.txt", "time")
        window = covered(table.scale, 100 * NS, 225 * NS, f"{table.path} spectrum window")
        grid, output = resample(table.scale, table.real("v(rfout)"), *window, endpoint=False)

        # The window holds whole periods of the tone and the 48 MHz clock, so
        # both fall on bins and no taper is needed.
        amplitude = 2 * np.abs(np.fft.rfft(output)) / output.size
        frequency = np.fft.rfftfreq(output.size, grid[1] - grid[0])
        with np.errstate(divide="ignore"):
            power_dbm = 10 * np.log10(amplitude ** 2 / (2 * R_LOAD) / 1e-3)
        shown = frequency <= 2e9
        axis.plot(frequency[shown] / MHZ, power_dbm[shown], ".", markersize=3, label=corner)
        spectrum = frequency, power_dbm

    # labels on the last corner drawn
    frequency, power_dbm = spectrum
    for text, line, offset in (("400 MHz tone, -40 dBm in", TONE, (160, 2)),
                               ("48 MHz clock harmonics", 24 * CLOCK, (100, 25))):
        point = (line / MHZ, power_dbm[np.argmin(np.abs(frequency - line))])
        axis.annotate(text, point, (point[0] + offset[0], point[1] + offset[1]), fontsize=8,
                      arrowprops={"arrowstyle": "-", "linewidth": 0.6})
    axis.set(xlim=(0, 2000), ylim=(-120, 0), xlabel="frequency (MHz)",
             ylabel="output power into 50 ohm (dBm)",
             title="Output spectrum, logic toggling, extracted blocks, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right", markerscale=3)
    save(figure, "aggressor.png")


# ==============================================================================
# Model against the transistors
# ==============================================================================

def model_plot(layout):
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, (corner, folder) in enumerate(runs(layout, "model").items()):
        color = f"C{index}"
        table = read_wrdata(folder / "model" / "high" / "circuit_noise" / "circuit_noise.txt", "frequency")
        axis.plot(table.scale / MHZ, noise_figure_db(table.real("inoise_spectrum")), color=color,
                  label=f"transistors {corner}")
        try:
            rows = small_signal(parameter_file.load(folder / "params.json"))
        except ModelError as error:
            raise MeasureError(str(error)) from None
        axis.plot([row["frequency"] / MHZ for row in rows], [row["nf_db"] for row in rows], "o",
                  color=color, markersize=3, label=f"model {corner}")
    axis.set(xlabel="frequency (MHz)", ylabel="NF (dB, 290 K source)",
             title="Model against transistors, extracted blocks, signoff run")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model.png")


PLOTS = [sparam_plot, noise_plot, gain_step_plot, mode_plot, psrr_plot, startup_plot, wake_plot,
         aggressor_plot, model_plot]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the datasheet curves of PAIL.")
    parser.add_argument("--run", choices=sorted(RUNS), default="signoff",
                        help="folders of `signoff run` (default) or of `signoff sim`")
    arguments = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            plot(arguments.run)
    except MeasureError as error:
        sys.exit(f"plots: {error}")
