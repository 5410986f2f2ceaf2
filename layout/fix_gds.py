# ==============================================================================
# fix_gds.py: resistor marker layers and flattening of Magic's GDS
# ==============================================================================

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def mark_resistor(layout, cell, rhigh):
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    salblock = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
    cell.shapes(layout.layer(*EXTBLOCK)).insert((psd + salblock).merged())
    if rhigh:
        cell.shapes(layout.layer(*NSD)).insert(psd.merged())


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # Magic leaves EXTBlock off both poly resistors and nSD off rhigh
    for cell in layout.each_cell():
        if "rhigh" in cell.name:
            mark_resistor(layout, cell, rhigh=True)
        elif "rppd" in cell.name:
            mark_resistor(layout, cell, rhigh=False)

    top.flatten(-1, True)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
