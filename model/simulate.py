# ==============================================================================
# simulate.py: block simulations that give the model its parameters
# ==============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.benches import R_SOURCE, dft_window, noise_figure_db
from measure.files import MeasureError, read_assignments, read_wrdata
from measure.signals import resample, tone

from .equations import im3_ratio
from .network import ModelError
from .params import check, plain
from .predict import STAGE_INPUTS, STAGE_OUTPUTS, stage_drives

DECKS = Path(__file__).parent / "decks"
TOP = Path("netlist/pail.sp")
CELLS = ["pail_input", "pail_combiner", "pail_driver", "pail_bias", "pail_bypass"]
SENSE_OHMS = 1e-3
GROUND = "vss"

# Logic inputs are held at a rail by a buffer, as a supply is, so they are no
# signal ports of a block. MODES gives each input's level, in units of vdd, in
# each gain mode; power_down stays low, since the model is of the working block.
CONTROLS = ("gain_low", "power_down")
MODES = {"high": {"gain_low": 0, "power_down": 0}, "low": {"gain_low": 1, "power_down": 0}}
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREQUENCIES = "lin 15 300meg 1g"
BLOCK_NAMES = {"pail_input": "input", "pail_combiner": "combiner", "pail_driver": "driver",
               "pail_bias": "bias", "pail_bypass": "bypass", "pail_passives": "passives"}

# Two-tone runs of the stages, at the source level of the transistors' own
# two-tone in each mode. The low-gain mode runs 10 dB hotter, because at
# -40 dBm its IM3 lies within 20 dB of what the difference tone's settling
# leaves in the empty bins; every stage is still 20 dB below its intercept.
TONES = (895e6, 905e6)
SPACING = TONES[1] - TONES[0]
IM3 = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
EMPTY = (TONES[0] - SPACING / 2, (TONES[0] + TONES[1]) / 2, TONES[1] + SPACING / 2)
TONE_DBM = {"high": -40.0, "low": -30.0}
SETTLE = 100e-9
STAGE_CELLS = {"input": "pail_input", "combiner": "pail_combiner", "driver": "pail_driver"}


# ==============================================================================
# Netlists for the decks
# ==============================================================================

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _element_nets(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        bare = [token for token in tokens[1:] if "=" not in token]
        return bare[:-1], bare[-1]
    if kind in "rcl":
        return tokens[1:3], None
    raise ModelError(f"top level: element '{tokens[0]}' is not a subcircuit, R, C or L")


def top_level(path=TOP):
    """The top-level subcircuit, each block's nets in the order of its ports,
    and pail_passives: the top level with its blocks taken out."""
    lines = _logical_lines(path.read_text())
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt pail "))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise ModelError(f"{path}: no .subckt pail ... .ends") from None

    blocks, passives, nets = {}, [], set()
    for line in lines[start + 1:end]:
        element_nets, model = _element_nets(line)
        if model in CELLS:
            blocks[model] = element_nets
        else:
            passives.append(line)
            nets.update(element_nets)
    missing = [cell for cell in CELLS if cell not in blocks]
    if missing:
        raise ModelError(f"{path}: no instance of {', '.join(missing)}")
    top = "\n".join(lines[start:end + 1])
    ports = sorted(nets)
    passive = "\n".join([f".subckt pail_passives {' '.join(ports)}"] + passives
                        + [".ends pail_passives"])
    blocks["pail_passives"] = ports
    return top, passive, blocks


def _node(net):
    return "0" if net == GROUND else net


def signal_ports(nets):
    return [net for net in nets if net != GROUND and net not in CONTROLS]


def control_sources(mode):
    """DC sources that hold each logic input at its level in this mode, each
    through 1 kohm as a logic output would. An ideal source straight on the
    extracted gates stopped the two-tone runs with 'timestep too small'."""
    if mode not in MODES:
        raise ModelError(f"no mode '{mode}', known: {', '.join(MODES)}")
    lines = []
    for net in CONTROLS:
        lines += [f"V{net} {net}_level 0 dc {{{MODES[mode][net]}*vdd}}", f"R{net} {net}_level {net} 1k"]
    return lines


def block_deck(cell, blocks, mode="high"):
    """Deck that measures one block at its ports. The other blocks only set the
    DC levels: each port of the block under test hangs on its net by a 1 H
    choke, and is shorted for AC by 1 F and a noiseless 1 mohm sense resistor
    into its own source. So the block keeps its operating point, sees nothing
    else at RF, and a port's short-circuit noise current reads as a voltage."""
    ports = signal_ports(blocks[cell])
    lines = [f"PAIL model, {cell} at its ports, {mode}-gain mode", ".include header.spice",
             ".include cells.spice", ""]

    if cell == "pail_passives":
        # no DC levels to keep: every port is a grounded source
        lines.append(f"Xdut {' '.join(_node(net) for net in blocks[cell])} pail_passives")
        for net in ports:
            lines += [f"Rp_{net} {net} p_{net}_b 1m noisy=0", f"Vp_{net} p_{net}_b 0 dc 0 ac 0"]
    else:
        lines += ["* supply through the bond wire", "Vpin  pin  0    {vdd}",
                  "Lbond pin  wire 1n", "Rbond wire vdd  0.1", "", "* logic inputs",
                  *control_sources(mode), "", "* DC environment"]
        for other in CELLS:
            if other != cell:
                lines.append(f"X{other} {' '.join(_node(net) for net in blocks[other])} {other}")
        lines += ["", "* block under test and its ports"]
        lines.append(f"Xdut {' '.join(f'p_{net}' if net in ports else _node(net) for net in blocks[cell])} {cell}")
        for net in ports:
            lines += [f"Lp_{net} {net} p_{net} 1", f"Cp_{net} p_{net} p_{net}_a 1",
                      f"Rp_{net} p_{net}_a p_{net}_b 1m noisy=0", f"Vp_{net} p_{net}_b 0 dc 0 ac 0"]

    currents = " ".join(f"i(vp_{net})" for net in ports)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    if cell != "pail_passives":
        lines.append(f"print {' '.join(f'v(p_{net})' for net in ports)} > op.txt")
    lines.append("* admittance columns, one port driven at a time")
    for index, net in enumerate(ports):
        if index:
            lines.append(f"alter vp_{ports[index - 1]} ac = 0")
        lines += [f"alter vp_{net} ac = 1", f"ac {FREQUENCIES}", f"wrdata y_{net}.txt {currents}"]
    lines.append("* short-circuit noise at each port")
    sense = "p_{0}_a,p_{0}_b" if cell != "pail_passives" else "{0},p_{0}_b"
    for net in ports:
        lines += [f"noise v({sense.format(net)}) vp_{ports[0]} {FREQUENCIES}", "setplot previous",
                  f"wrdata noise_{net}.txt onoise_spectrum"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def prepare(work, header, netlist, top_path=TOP):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, work / "header.spice")
    top, passive, blocks = top_level(top_path)
    cells = Path(netlist).read_text()
    (work / "cells.spice").write_text(f"{cells}\n* top level\n{top}\n\n"
                                      f"* top level less its blocks\n{passive}\n")
    return blocks


# ==============================================================================
# Running ngspice
# ==============================================================================

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no simulations run", re.IGNORECASE)


def run_deck(work, name, text, levels=None):
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for shared in ("header.spice", "cells.spice"):
        (folder / shared).symlink_to(work / shared)
    (folder / "stdcells.spice").symlink_to(Path(os.path.expandvars(STDCELLS)))
    if levels is not None:
        lines = [f".param {key}={float(value)!r}" for key, value in levels.items()]
        (folder / "levels.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.sp").write_text(text)

    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise ModelError(f"ngspice {name}.sp failed in {folder}: {detail}")
    return folder


def run_static(work, name, levels=None):
    return run_deck(work, name, (DECKS / f"{name}.sp").read_text(), levels)


# ==============================================================================
# Reading the block runs
# ==============================================================================

def _column(folder, file, vector, frequency):
    try:
        table = read_wrdata(folder / file, "frequency")
        values = table.complex(vector) if file.startswith("y_") else table.real(vector)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if frequency is not None and (len(table.scale) != len(frequency)
                                  or not np.allclose(table.scale, frequency, rtol=1e-9)):
        raise ModelError(f"{folder / file}: frequencies differ from the other runs")
    return table.scale, values


def read_block(folder, ports, frequency=None):
    """Admittance matrices and short-circuit noise PSDs at the ports."""
    columns = {}
    for j, driven in enumerate(ports):
        for i, port in enumerate(ports):
            frequency, current = _column(folder, f"y_{driven}.txt", f"i(vp_{port})", frequency)
            # a source's current flows into its + node, so the block draws its negative
            columns[i, j] = -current
    y = np.zeros((len(frequency), len(ports), len(ports)), dtype=complex)
    for (i, j), values in columns.items():
        y[:, i, j] = values

    noise = np.zeros((len(frequency), len(ports)))
    for i, port in enumerate(ports):
        _, voltage = _column(folder, f"noise_{port}.txt", "onoise_spectrum", frequency)
        noise[:, i] = (voltage / SENSE_OHMS) ** 2
    return frequency, y, noise


def read_levels(folder, ports):
    try:
        entries = dict(read_assignments(folder / "op.txt"))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    levels = {}
    for port in ports:
        key = f"v(p_{port})"
        if key not in entries:
            raise ModelError(f"{folder / 'op.txt'}: no {key}")
        levels[f"{port}_dc"] = entries[key]
    return levels


def tone_emf(mode):
    """Source EMF amplitude of one tone of the mode's two-tone."""
    return 2 * np.sqrt(2 * R_SOURCE * 10 ** (TONE_DBM[mode] / 10) * 1e-3)


def stage_probe(stage):
    """The vector that a stage's two-tone run reads as its drive."""
    return f"v(p_{STAGE_INPUTS[stage][0]})" if STAGE_INPUTS[stage] else "v(src)"


def two_tone_deck(stage, blocks, mode, drives):
    """The whole amplifier with one stage driven by two tones at its own inputs.
    Each driven input hangs on its net by a 1 H choke, which keeps its DC level,
    and takes ideal tones through 1 F, so the stages before it play no part."""
    cell = STAGE_CELLS[stage]
    emf = tone_emf(mode) if stage == "input" else 0.0
    # The 1 F and 1 H elements leave the matrix too ill-conditioned for the
    # sparse solver at ss_hot, which stops at its first step. KLU solves it; it
    # stays out of every deck that runs .noise, which it breaks.
    lines = [f"PAIL model, {stage} stage two-tone, {mode}-gain mode", ".include header.spice",
             ".include cells.spice", ".option klu", "", "* supply through the bond wire", "Vpin  pin  0    {vdd}",
             "Lbond pin  wire 1n", "Rbond wire vdd  0.1", "", "* logic inputs", *control_sources(mode), "",
             "* source and load",
             f"Vs1 src smid dc 0 sin(0 {emf:.9g} {TONES[0]:.9g})", f"Vs2 smid 0 dc 0 sin(0 {emf:.9g} {TONES[1]:.9g})",
             f"Rs src rfin {R_SOURCE:g}", "RL rfout 0 50", "", "* blocks"]
    for other in CELLS + ["pail_passives"]:
        nets = [f"p_{net}" if other == cell and net in drives else _node(net) for net in blocks[other]]
        lines.append(f"X{other} {' '.join(nets)} {other}")
    # Each drive's phase is a start delay, so that every tone starts from zero.
    for net, phasor in drives.items():
        delay = (-np.angle(phasor) % (2 * np.pi)) / (2 * np.pi * np.mean(TONES))
        lines += ["", f"* tones at {net}", f"Lp_{net} {net} p_{net} 1", f"Cp_{net} p_{net} t_{net} 1",
                  f"Vt1_{net} t_{net} tm_{net} dc 0 sin(0 {abs(phasor):.9g} {TONES[0]:.9g} {delay:.6g})",
                  f"Vt2_{net} tm_{net} 0 dc 0 sin(0 {abs(phasor):.9g} {TONES[1]:.9g} {delay:.6g})"]
    probe = stage_probe(stage)
    output = f"v({STAGE_OUTPUTS[stage]})"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {probe} {output}",
              f"tran 1p {SETTLE + 2e-7:.9g} 0 8p", f"wrdata two_tone.txt {probe} {output}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def read_two_tone(folder, drive, output):
    """IM3 ratio on each side of a stage's run, from whole periods after 100 ns."""
    try:
        table = read_wrdata(folder / "two_tone.txt", "time")
        start, stop = dft_window(table, TONES + IM3 + EMPTY, SETTLE)
        phasors = {}
        for name in (drive, output):
            grid, values = resample(table.scale, table.real(name), start, stop, endpoint=False)
            phasors[name] = {frequency: tone(grid, values, frequency) for frequency in TONES + IM3 + EMPTY}
    except MeasureError as error:
        raise ModelError(str(error)) from None

    # An IM3 product within 20 dB of the empty bins is taken at 20 dB above
    # them and kept as a bound.
    first, second = (phasors[drive][frequency] for frequency in TONES)
    out = phasors[output]
    floor = max(abs(out[frequency]) for frequency in EMPTY)
    ratios = {}
    for side, near, far, product, fundamental in (("low", first, second, IM3[0], out[TONES[0]]),
                                                   ("high", second, first, IM3[1], out[TONES[1]])):
        bound = not abs(out[product]) > 10 * floor
        im3 = 10 * floor if bound else out[product]
        ratios[f"ratio_{side}"] = complex(im3_ratio(fundamental, im3, near, far))
        ratios[f"bound_{side}"] = bound
    return ratios


# ==============================================================================
# All block runs of one corner
# ==============================================================================

def block_parameters(work, header, netlist, corner, temperature_k, mode="high"):
    nets = prepare(work, header, netlist)
    control_sources(mode)
    blocks = {}
    frequency = None
    for cell, name in BLOCK_NAMES.items():
        ports = signal_ports(nets[cell])
        folder = run_deck(work, name, block_deck(cell, nets, mode))
        frequency, y, noise = read_block(folder, ports, frequency)
        blocks[name] = {"ports": ports, "y": y, "noise": noise}
        if cell != "pail_passives":
            blocks[name]["levels"] = read_levels(folder, ports)

    # each stage's two-tone run at the drive that the network gives it
    raw = {"corner": corner, "temperature_k": temperature_k, "mode": mode, "frequency_hz": frequency,
           "blocks": blocks}
    drives = stage_drives(check(plain(raw), "block runs", stages=False), tone_emf(mode))

    def stage_run(stage):
        deck = two_tone_deck(stage, nets, mode, drives[stage])
        folder = run_deck(work, f"two_tone_{stage}", deck)
        return read_two_tone(folder, stage_probe(stage), f"v({STAGE_OUTPUTS[stage]})")

    with ThreadPoolExecutor(max_workers=len(STAGE_CELLS)) as pool:
        raw["stages"] = dict(zip(STAGE_CELLS, pool.map(stage_run, STAGE_CELLS)))
    return raw


def circuit_noise(work, mode="high"):
    """Transistor noise figure of the whole circuit, as the noise bench forms it."""
    control_sources(mode)
    folder = run_static(work, "circuit_noise", {"mode_low": MODES[mode]["gain_low"]})
    try:
        table = read_wrdata(folder / "circuit_noise.txt", "frequency")
        nf = noise_figure_db(table.real("inoise_spectrum"))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return table.scale, nf
