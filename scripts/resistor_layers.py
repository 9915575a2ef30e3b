"""Add the implant layers that Magic leaves out of IHP poly resistors, in place in a GDS file.

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and rppd without EXTBlock. Every cell
named by the kit's Magic generators as rhigh* or rppd* gets those layers over its own pSD (14/0),
which Magic draws 0.18 um around the resistor's poly, as the kit's PCells do.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ADDED = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    resistors = 0
    for cell in layout.each_cell():
        kind = next((name for name in ADDED if cell.name.startswith(name)), None)
        if kind is None:
            continue
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            sys.exit(f"resistor_layers: cell {cell.name} in {path} has no pSD to copy")
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(region)
        resistors += 1
    layout.write(path)
    print(f"resistor_layers: {path}: {resistors} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py CELL.gds")
    main(sys.argv[1])
