# ==============================================================================
# simulate.py: block simulations that give the model its parameters
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.benches import noise_figure_db
from measure.files import MeasureError, read_assignments, read_wrdata

from .network import ModelError
from .params import check, plain
from .predict import STAGE_OUTPUTS, stage_loads

DECKS = Path(__file__).parent / "decks"
TOP = Path("netlist/pail.sp")
CELLS = ["pail_input", "pail_combiner", "pail_driver", "pail_bias"]
SENSE_OHMS = 1e-3
GROUND = "vss"
FREQUENCIES = "lin 15 300meg 1g"
BLOCK_NAMES = {"pail_input": "input", "pail_combiner": "combiner", "pail_driver": "driver",
               "pail_bias": "bias", "pail_passives": "passives"}

# sweep steps and order of the polynomial fit
SWEEP_STEPS = {"input": 0.5e-3, "combiner": 1e-3, "driver": 2e-3}
FIT_ORDER = 7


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


def block_deck(cell, blocks):
    """Deck that measures one block at its ports. The other blocks only set the
    DC levels: each port of the block under test hangs on its net by a 1 H
    choke, and is shorted for AC by 1 F and a noiseless 1 mohm sense resistor
    into its own source. So the block keeps its operating point, sees nothing
    else at RF, and a port's short-circuit noise current reads as a voltage."""
    ports = [net for net in blocks[cell] if net != GROUND]
    lines = [f"PAIL model, {cell} at its ports", ".include header.spice", ".include cells.spice", ""]

    if cell == "pail_passives":
        # no DC levels to keep: every port is a grounded source
        lines.append(f"Xdut {' '.join(_node(net) for net in blocks[cell])} pail_passives")
        for net in ports:
            lines += [f"Rp_{net} {net} p_{net}_b 1m noisy=0", f"Vp_{net} p_{net}_b 0 dc 0 ac 0"]
    else:
        lines += ["* supply through the bond wire", "Vpin  pin  0    {vdd}",
                  "Lbond pin  wire 1n", "Rbond wire vdd  0.1", "", "* DC environment"]
        for other in CELLS:
            if other != cell:
                lines.append(f"X{other} {' '.join(_node(net) for net in blocks[other])} {other}")
        lines += ["", "* block under test and its ports"]
        lines.append(f"Xdut {' '.join('0' if net == GROUND else f'p_{net}' for net in blocks[cell])} {cell}")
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


def read_sweep(folder, node, step):
    """Taylor coefficients a1, a2, a3 of the swept transfer about its rest point."""
    try:
        table = read_wrdata(folder / "sweep.txt", "v-sweep")
        output = table.real(f"v({node})")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    offset = table.scale
    if len(offset) < 2 * FIT_ORDER or not np.any(np.isclose(offset, 0, atol=step / 10)):
        raise ModelError(f"{folder / 'sweep.txt'}: sweep too short or without its rest point")
    rest = output[np.argmin(abs(offset))]
    fit = np.polynomial.polynomial.polyfit(offset, output - rest, FIT_ORDER)
    return {"a1": fit[1], "a2": fit[2], "a3": fit[3]}


# ==============================================================================
# All block runs of one corner
# ==============================================================================

def block_parameters(work, header, netlist, corner, temperature_k):
    nets = prepare(work, header, netlist)
    blocks, levels = {}, {}
    frequency = None
    for cell, name in BLOCK_NAMES.items():
        ports = [net for net in nets[cell] if net != GROUND]
        folder = run_deck(work, name, block_deck(cell, nets))
        frequency, y, noise = read_block(folder, ports, frequency)
        blocks[name] = {"ports": ports, "y": y, "noise": noise}
        if cell != "pail_passives":
            own = read_levels(folder, ports)
            blocks[name]["levels"] = own
            levels.update({key: value for key, value in own.items() if key not in levels})

    # Taylor coefficients, each stage loaded by what follows it at 900 MHz
    raw = {"corner": corner, "temperature_k": temperature_k, "frequency_hz": frequency,
           "blocks": blocks}
    loads = stage_loads(check(plain(raw), "block runs", stages=False))
    stages = {}
    for stage, node in STAGE_OUTPUTS.items():
        folder = run_static(work, f"sweep_{stage}", {**levels, **loads})
        stages[stage] = read_sweep(folder, node, SWEEP_STEPS[stage])
    raw["stages"] = stages
    raw["loads"] = loads
    return raw


def circuit_noise(work):
    """Transistor noise figure of the whole circuit, as the noise bench forms it."""
    folder = run_static(work, "circuit_noise")
    try:
        table = read_wrdata(folder / "circuit_noise.txt", "frequency")
        nf = noise_figure_db(table.real("inoise_spectrum"))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return table.scale, nf
