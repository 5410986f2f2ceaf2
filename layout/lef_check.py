# ==============================================================================
# lef_check.py: reach and width of the pins of LEF abstracts
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.density import (CORNERS, OP_DIR, DensityError, path_current, read_currents,  # noqa: E402
                            read_limits, read_paths)

# routing layers from the bottom; a pin must be free of obstruction on its
# own layer and on the one above
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DBU = 0.001

# A router lands a via of about this size on a pin
ACCESS_UM = 0.5


class LefError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def read_lef(path):
    """Macro name, pins ({name: {"use": USE, "shapes": {layer: Region}}}) and
    obstructions ({layer: Region}) of a one-macro LEF."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: file missing")
    macro, pins, obstructions = None, {}, {}
    pin, layer, section = None, None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split("#", 1)[0].replace(";", " ; ").split()
        if not fields:
            continue
        where = f"{path}:{number}"
        keyword = fields[0]
        if keyword == "MACRO":
            if macro is not None:
                raise LefError(f"{where}: a second MACRO; one is expected")
            macro = fields[1]
        elif keyword == "PIN":
            pin, section = fields[1], "pin"
            pins[pin] = {"use": "SIGNAL", "shapes": {}, "rects": []}
        elif keyword == "USE" and section == "pin":
            pins[pin]["use"] = fields[1]
        elif keyword == "OBS":
            section, layer = "obs", None
        elif keyword == "LAYER" and section in ("pin", "obs"):
            layer = fields[1]
        elif keyword == "RECT":
            if section not in ("pin", "obs") or layer is None:
                raise LefError(f"{where}: RECT outside a PIN's PORT or OBS layer")
            try:
                x1, y1, x2, y2 = (float(value) for value in fields[1:5])
            except ValueError:
                raise LefError(f"{where}: not a 'RECT x1 y1 x2 y2 ;' line: {line.strip()[:60]}") from None
            if fields[5:] != [";"] or not (x1 < x2 and y1 < y2):
                raise LefError(f"{where}: not a 'RECT x1 y1 x2 y2 ;' line: {line.strip()[:60]}")
            box = db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))
            target = pins[pin]["shapes"] if section == "pin" else obstructions
            target[layer] = target.get(layer, db.Region()) + box
            if section == "pin":
                pins[pin]["rects"].append((layer, min(x2 - x1, y2 - y1)))
        elif keyword == "END" and len(fields) > 1 and fields[1] == pin:
            pin, section, layer = None, None, None
        elif keyword == "END" and len(fields) == 1 and section == "obs":
            section, layer = None, None
    if macro is None:
        raise LefError(f"{path}: no MACRO")
    if not pins:
        raise LefError(f"{path}: no PIN")
    for name, pin_data in pins.items():
        if not pin_data["shapes"]:
            raise LefError(f"{path}: pin {name} has no shape")
        unknown = [layer for layer in pin_data["shapes"] if layer not in STACK]
        if unknown:
            raise LefError(f"{path}: pin {name} on unknown layer {unknown[0]}")
    return macro, pins, {layer: region.merged() for layer, region in obstructions.items()}


# ==============================================================================
# Judging
# ==============================================================================

def free_area(pin, obstructions):
    """Pin metal with room for a via landing, free of obstruction on its own
    layer and the one above, in um2."""
    free = 0.0
    margin = int(round(ACCESS_UM / 2 / DBU))
    for layer, shapes in pin["shapes"].items():
        index = STACK.index(layer)
        region = shapes.merged()
        for blocking in STACK[index:index + 2]:
            if blocking in obstructions:
                region -= obstructions[blocking]
        free += region.sized(-margin).area() * DBU ** 2
    return free


def pin_width(pin, limits):
    """Widest rectangle of a pin across its short side, um, and the current
    that it can carry, mA."""
    width, capacity = 0.0, 0.0
    for layer, across in pin["rects"]:
        if across * limits[layer] > capacity:
            width, capacity = across, across * limits[layer]
    return width, capacity


def pin_currents(paths, currents, pin):
    """Current at each corner of the pin entry path, named 'pin_NAME' or
    'PREFIX_pin_NAME', mA."""
    entries = [path for path in paths if path["name"] == f"pin_{pin}" or path["name"].endswith(f"_pin_{pin}")]
    if not entries:
        return None
    worst = {}
    for path in entries:
        for corner, values in currents.items():
            worst[corner] = max(worst.get(corner, 0.0), path_current(path, values, corner))
    return worst


def check(lef, paths, limits, currents):
    """Lines of the report and the list of failures of one abstract."""
    macro, pins, obstructions = read_lef(lef)
    lines, failures = [], []
    for name in sorted(pins):
        pin = pins[name]
        free = free_area(pin, obstructions)
        text = f"{macro}.{name}: {free:.1f} um2 free"
        if free <= 0:
            failures.append(f"{macro}.{name}: no shape free of obstruction on its layer and the one above")
        if pin["use"] in ("POWER", "GROUND"):
            corners = pin_currents(paths, currents, name)
            if corners is None:
                failures.append(f"{macro}.{name}: supply pin with no pin entry path 'pin_{name}'")
            else:
                corner = max(corners, key=corners.get)
                width, capacity = pin_width(pin, limits)
                text += (f", {width:.2f} um wide, {corners[corner]:.2f} mA at {corner} "
                         f"against {capacity:.2f} mA")
                if corners[corner] > capacity:
                    failures.append(f"{macro}.{name}: {width:.2f} um is narrower than "
                                    f"{corners[corner]:.2f} mA at {corner} needs")
        lines.append(text)
    return lines, failures


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Reach and width of the pins of LEF abstracts")
    parser.add_argument("cells", nargs="+", help="cell stem, reads STEM.lef and STEM.paths")
    parser.add_argument("--op", default=OP_DIR, help="folder of CORNER/op.txt")
    parser.add_argument("--corners", type=lambda text: text.split(","), default=CORNERS)
    parser.add_argument("--lef", help="tech LEF, by default the PDK's sg13g2_tech.lef")
    arguments = parser.parse_args(argv)

    try:
        tech = arguments.lef
        if tech is None:
            if "PDK_ROOT" not in os.environ:
                raise LefError("PDK_ROOT is not set and no --lef is given")
            tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
        limits = read_limits(tech, STACK)
        currents = {corner: read_currents(Path(arguments.op) / corner / "op.txt")
                    for corner in arguments.corners}
        failures = []
        for stem in arguments.cells:
            lines, found = check(f"{stem}.lef", read_paths(f"{stem}.paths"), limits, currents)
            print("\n".join(f"lef: {line}" for line in lines))
            failures += found
    except (LefError, DensityError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"lef: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print("lef: every pin can be reached, and every supply pin is wide enough")
    return 0


if __name__ == "__main__":
    sys.exit(main())
