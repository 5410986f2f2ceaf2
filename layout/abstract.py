# ==============================================================================
# abstract.py: LEF abstract of a drawn block from its GDS
# ==============================================================================

import sys

import klayout.db as db

# routing layers, their drawing and text datatypes
LAYERS = [
    ("Metal1",    8),
    ("Metal2",    10),
    ("Metal3",    30),
    ("Metal4",    50),
    ("Metal5",    67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING = 0
TEXT    = 25
USES    = {"vss": "GROUND", "vdd": "POWER", "vddi": "POWER", "vddf": "POWER"}


class AbstractError(Exception):
    pass


def boxes(region):
    """Rectangles that tile a Manhattan region."""
    result = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise AbstractError(f"shape at {piece.bbox()} is not Manhattan")
            result.append(piece.bbox())
    return sorted(result, key=lambda box: (box.left, box.bottom))


def ports(path):
    """Ports of the one subcircuit of a schematic, in order."""
    for line in open(path):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[2:]
    raise AbstractError(f"{path}: no .subckt line")


def read(path, names, name=None):
    """Pins and obstructions of a block. A pin is the whole shape of metal under
    its label, on the label's layer, so a supply pin is the strap it sits on.
    Every other piece of metal is an obstruction of its own layer, and so is
    the metal under a label of an internal net, which is not in names."""
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name) if name else layout.top_cell()
    if top is None:
        raise AbstractError(f"{path}: no cell {name}")

    pins = {}
    obstructions = {}
    for layer, number in LAYERS:
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING))).merged()
        taken = db.Region()
        iterator = top.begin_shapes_rec(layout.layer(number, TEXT))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text.string in names:
                text = shape.text.transformed(iterator.trans())
                probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                under = metal.interacting(probe)
                if under.is_empty():
                    raise AbstractError(f"{path}: label {text.string} on {layer} has no metal under it")
                pins.setdefault(text.string, {}).setdefault(layer, db.Region())
                pins[text.string][layer] += under
                taken += under
            iterator.next()
        obstructions[layer] = metal - taken
    missing = [port for port in names if port not in pins]
    if missing:
        raise AbstractError(f"{path}: no label of port {', '.join(missing)}")
    bbox = top.dbbox()
    return top.name, layout.dbu, bbox, pins, obstructions


def rect_lines(region, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
            f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;" for box in boxes(region.merged())]


def lef(name, dbu, bbox, pins, obstructions):
    lines = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;',
             '  BUSBITCHARS "[]" ;', f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
             f"  ORIGIN {-bbox.left:.3f} {-bbox.bottom:.3f} ;",
             f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;"]
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {USES.get(pin, 'SIGNAL')} ;", "    PORT"]
        for layer, _ in LAYERS:
            if layer in pins[pin]:
                lines.append(f"      LAYER {layer} ;")
                lines += rect_lines(pins[pin][layer], dbu, "        ")
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, _ in LAYERS:
        if not obstructions[layer].is_empty():
            lines.append(f"      LAYER {layer} ;")
            lines += rect_lines(obstructions[layer], dbu, "        ")
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: abstract.py BLOCK.gds BLOCK.sp BLOCK.lef", file=sys.stderr)
        return 2
    try:
        text = lef(*read(argv[0], ports(argv[1])))
    except (AbstractError, OSError, RuntimeError) as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
