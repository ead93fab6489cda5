"""Add the layers that Magic leaves out of the core's GDS.

The kit's PCells put EXTBlock on every poly resistor, and nSD as well on rhigh,
on the same box as the resistor's pSD. Magic writes neither. Its generated
cells keep the device name at the start of the cell name.

Magic also grows the thick-oxide marker around each hv diffusion on its own,
which leaves slivers between a guard ring and its devices. Filling the holes
of the merged marker covers each hv guard ring and all that it holds.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
THICK_OXIDE = (44, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
RESISTOR_LAYERS = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    for cell in layout.each_cell():
        device = cell.name.split("_")[0]
        if device not in RESISTOR_LAYERS:
            continue
        bodies = db.Region(cell.shapes(polyres))
        implant = db.Region(cell.shapes(psd)).interacting(bodies)
        for target in RESISTOR_LAYERS[device]:
            cell.shapes(layout.layer(*target)).insert(implant)

    top = layout.top_cell()
    oxide = layout.layer(*THICK_OXIDE)
    marker = db.Region(top.begin_shapes_rec(oxide)).merged()
    top.shapes(oxide).insert(marker.hulls())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
