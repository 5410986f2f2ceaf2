# ==============================================================================
# density.py: DC current density of the drawn blocks
# ==============================================================================

import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.files import MeasureError, read_assignments  # noqa: E402

LAYERS = {
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
CUTS     = {"Via1", "Via2", "Via3", "Via4", "TopVia1"}
CORNERS  = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TYPICAL  = "tt"
OP_DIR   = "build/density/spec/op"
HEADINGS = ["Path", "Layer", "Width or cuts", "Current at tt (mA)", "Limit (mA)",
            "Ratio at tt", "Worst ratio", "Worst corner"]


class DensityError(Exception):
    pass


# ==============================================================================
# Limits from the tech LEF
# ==============================================================================

def read_limits(path, layers):
    """DCCURRENTDENSITY AVERAGE of each layer: mA per um of width, or mA per cut."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: file missing")
    limits = {}
    block = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split("#", 1)[0].replace(";", " ; ").split()
        if not fields:
            continue

        # LAYER statements inside VIA and MACRO blocks end in ';' and are skipped
        if block is None and fields[0] == "LAYER" and len(fields) == 2:
            block = fields[1]
        elif block is not None and fields == ["END", block]:
            block = None
        elif block in layers and fields[0] == "DCCURRENTDENSITY":
            try:
                if fields[1] != "AVERAGE" or fields[3] != ";" or len(fields) != 4:
                    raise ValueError
                value = float(fields[2])
            except (IndexError, ValueError):
                raise DensityError(f"{path}:{number}: {block}: not a 'DCCURRENTDENSITY AVERAGE "
                                   f"value ;' line: {line.strip()[:60]}") from None
            if not value > 0:
                raise DensityError(f"{path}:{number}: limit of {block} is not positive")
            limits[block] = value

    missing = [layer for layer in layers if layer not in limits]
    if missing:
        raise DensityError(f"{path}: no DCCURRENTDENSITY AVERAGE for {', '.join(missing)}")
    return {layer: limits[layer] for layer in layers}


# ==============================================================================
# Drain currents from the operating-point bench
# ==============================================================================

def read_currents(path):
    """Absolute drain current in A of every device in an op.txt, by its name below xdut."""
    try:
        entries = read_assignments(Path(path))
    except MeasureError as error:
        raise DensityError(str(error)) from None
    currents = {}
    for name, value in entries:
        match = re.fullmatch(r"@n\.xdut\.(.+)\.nsg13_\w+\[ids\]", name)
        if not match:
            continue
        device = match.group(1)
        if device in currents:
            raise DensityError(f"{path}: drain current of {device} given twice")
        currents[device] = abs(value)
    if not currents:
        raise DensityError(f"{path}: no drain currents ([ids]) of devices below xdut")
    return currents


# ==============================================================================
# Path lists
# ==============================================================================

def read_paths(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: file missing")
    paths = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        text = line.strip()[:60]
        if len(fields) != 9:
            raise DensityError(f"{where}: {len(fields)} fields, 9 are expected: {text}")
        name, layer, x1, y1, x2, y2, flow, devices, share = fields
        if layer not in LAYERS:
            raise DensityError(f"{where}: unknown layer '{layer}'")
        try:
            x1, y1, x2, y2, share = (float(field) for field in (x1, y1, x2, y2, share))
        except ValueError:
            raise DensityError(f"{where}: window or share is not a number: {text}") from None
        if not (x1 < x2 and y1 < y2):
            raise DensityError(f"{where}: window has no area")
        if not 0 < share <= 1:
            raise DensityError(f"{where}: share {share} is outside (0, 1]")
        expected = ["-"] if layer in CUTS else ["x", "y"]
        if flow not in expected:
            raise DensityError(f"{where}: flow '{flow}' on {layer}, "
                               f"expected {' or '.join(expected)}")
        names = devices.lower().split(",")
        if not all(names):
            raise DensityError(f"{where}: empty device name in '{devices}'")
        paths.append({"name": name, "layer": layer, "window": db.DBox(x1, y1, x2, y2),
                      "flow": flow, "devices": names, "share": share, "where": where})
    if not paths:
        raise DensityError(f"{path}: no paths")
    return paths


# ==============================================================================
# Geometry
# ==============================================================================

class Cell:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DensityError(f"{path}: file missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
            self.top = self.layout.top_cell()
        except RuntimeError as error:
            raise DensityError(f"{path}: {error}") from None
        if self.top is None:
            raise DensityError(f"{path}: no top cell")
        self.dbu = self.layout.dbu
        self.regions = {}

    def shapes(self, layer):
        return self.top.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))

    def width(self, layer, window, flow):
        """Metal width across a window: metal area inside over the window's length along flow."""
        if layer not in self.regions:
            self.regions[layer] = db.Region(self.shapes(layer)).merged()
        inside = self.regions[layer] & db.Region(window.to_itype(self.dbu))
        area = inside.area() * self.dbu ** 2
        length = window.width() if flow == "x" else window.height()
        return area / length

    def cuts(self, layer, window):
        """Cut shapes whose centre lies inside the window."""
        count = 0
        shapes = self.shapes(layer)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(self.dbu)
            if window.contains(box.center()):
                count += 1
            shapes.next()
        return count


# ==============================================================================
# Ratios
# ==============================================================================

def worst(ratios):
    corner = max(ratios, key=ratios.get)
    return corner, ratios[corner]


def path_current(path, values, corner):
    """A path's current in mA: its share of the summed drain currents."""
    missing = [device for device in path["devices"] if device not in values]
    if missing:
        raise DensityError(f"{path['where']}: {path['name']}: no drain current of "
                           f"{', '.join(missing)} at {corner}")
    return 1e3 * path["share"] * sum(values[device] for device in path["devices"])


def evaluate(cell, paths, limits, currents):
    """One row per path: size, limit in mA and current in mA at every corner."""
    rows = []
    for path in paths:
        layer, window = path["layer"], path["window"]
        where = f"{path['where']}: {path['name']}"
        if layer in CUTS:
            size = cell.cuts(layer, window)
            if size == 0:
                raise DensityError(f"{where}: no {layer} cut in the window")
            size_text = f"{size} cut" + ("s" if size != 1 else "")
        else:
            size = cell.width(layer, window, path["flow"])
            if size <= 0:
                raise DensityError(f"{where}: no {layer} in the window")
            size_text = f"{size:.3f} um"
        limit = limits[layer] * size

        current = {corner: path_current(path, values, corner) for corner, values in currents.items()}

        ratios = {corner: value / limit for corner, value in current.items()}
        rows.append({"name": path["name"], "layer": layer, "size": size_text, "limit": limit,
                     "current": current, "ratios": ratios, "worst": worst(ratios)})
    return rows


# ==============================================================================
# Tables
# ==============================================================================

def cells_of(row):
    corner, ratio = row["worst"]
    return [row["name"], row["layer"], row["size"], f"{row['current'][TYPICAL]:.3f}",
            f"{row['limit']:.3f}", f"{row['ratios'][TYPICAL]:.3f}", f"{ratio:.3f}", corner]


def rst_table(rows, cells, source):
    header = (f"Generated by layout/density.py (make density) from {', '.join(cells)} and"
              f" their .paths lists, with the drain currents of {source}. Do not edit.")
    lines = textwrap.wrap(header, 76, initial_indent=".. ", subsequent_indent=".. ",
                          break_long_words=False, break_on_hyphens=False)
    lines += [""] + textwrap.wrap(
        "The table below gives the DC current of every path of the drawn blocks against the"
        f" limit of the PDK's tech LEF, at {TYPICAL} and at the worst corner.", 79)
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [HEADINGS] + [cells_of(row) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def text_table(rows):
    table = [HEADINGS[:2] + ["Size", "tt mA", "Limit mA", "tt ratio", "Worst", "Corner"]]
    table += [cells_of(row) for row in rows]
    widths = [max(len(cells[column]) for cells in table) for column in range(len(table[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
                     for cells in table)


# ==============================================================================
# Command line
# ==============================================================================

def run(arguments):
    if arguments.lef is None:
        if "PDK_ROOT" not in os.environ:
            raise DensityError("PDK_ROOT is not set and no --lef is given")
        arguments.lef = (Path(os.environ["PDK_ROOT"])
                         / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    if TYPICAL not in arguments.corners:
        raise DensityError(f"the corners must include {TYPICAL}")

    limits = read_limits(arguments.lef, LAYERS)
    currents = {corner: read_currents(Path(arguments.op) / corner / "op.txt")
                for corner in arguments.corners}
    rows = []
    for stem in arguments.cells:
        cell = Cell(f"{stem}.gds")
        rows += evaluate(cell, read_paths(f"{stem}.paths"), limits, currents)

    if arguments.run:
        source = f"the run `{arguments.run}`"
    else:
        source = f"{arguments.op}/CORNER/op.txt at {', '.join(arguments.corners)}"
    cells = [f"{stem}.gds" for stem in arguments.cells]
    Path(arguments.out).write_text(rst_table(rows, cells, source))
    print(text_table(rows))
    print(f"density: wrote {arguments.out}")

    over = [row for row in rows if row["worst"][1] > arguments.bar]
    for row in over:
        corner, ratio = row["worst"]
        print(f"density: {row['name']} ({row['layer']}) carries {ratio:.2f} times its limit "
              f"at {corner}, above {arguments.bar:g}", file=sys.stderr)
    return 1 if over else 0


def main():
    parser = argparse.ArgumentParser(description="DC current density of the drawn blocks")
    parser.add_argument("cells", nargs="+", help="cell stem, reads STEM.gds and STEM.paths")
    parser.add_argument("--out", required=True, help="RST table to write")
    parser.add_argument("--op", default=OP_DIR, help="folder of CORNER/op.txt")
    parser.add_argument("--corners", type=lambda text: text.split(","), default=CORNERS,
                        help="comma-separated, by default " + ",".join(CORNERS))
    parser.add_argument("--run", help="command of the operating-point run, for the header")
    parser.add_argument("--lef", help="tech LEF, by default the PDK's sg13g2_tech.lef")
    parser.add_argument("--bar", type=float, default=1.0,
                        help="largest ratio of a path's current to its limit, 1 by default")
    arguments = parser.parse_args()
    try:
        status = run(arguments)
    except DensityError as error:
        sys.exit(f"density: error: {error}")
    if status:
        sys.exit(f"density: FAIL, a path exceeds {arguments.bar:g} of its current limit")
    print(f"density: every path within {arguments.bar:g} of its limit")


if __name__ == "__main__":
    main()
