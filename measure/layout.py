"""Reading a drawn cell from its GDS for the layout benches."""

import re

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXTS = ((8, 25), (10, 25), (30, 25))


class LayoutError(Exception):
    """The layout cannot give a trustworthy figure."""


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, so name the one to measure")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def same_cell(layout, top, netlist):
    """The netlist extracted from this layout defines the top cell, with a label on every port."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise LayoutError(f"cannot read {netlist}: {error.strerror}") from None
    found = re.search(rf"^\s*\.subckt\s+{re.escape(top.name)}\b([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise LayoutError(f"{netlist} does not define {top.name}, so the GDS is not the simulated cell")

    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    ports = [word.lower() for word in found.group(1).split() if "=" not in word]
    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"ports of {top.name} without a label in the GDS: {', '.join(missing)}")


def open_cell(path, top_name, netlist):
    """The cell of a GDS, checked against the extracted netlist where one is given."""
    layout, top = load(path, top_name)
    if netlist:
        same_cell(layout, top, netlist)
    return layout, top
