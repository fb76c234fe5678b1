"""LEF abstract of a drawn block, read from its GDS."""

import argparse
import fnmatch
import sys

import klayout.db as db

# routing metals (layer/datatype of the shapes, the pin boxes and the pin texts)
METALS = {
    "Metal1": (8, 0, 2, 25),
    "Metal2": (10, 0, 2, 25),
    "Metal3": (30, 0, 2, 25),
    "Metal4": (50, 0, 2, 25),
    "Metal5": (67, 0, 2, 25),
    "TopMetal1": (126, 0, 2, 25),
    "TopMetal2": (134, 0, 2, 25),
}



class LefError(Exception):
    pass


def kinds(ports, inputs=(), outputs=(), analog=(), power=(), ground=()):
    """DIRECTION and USE of each port, from lists of name patterns such as in*."""
    def matches(port, patterns):
        return any(fnmatch.fnmatchcase(port, pattern) for pattern in patterns)

    found = {}
    for port in ports:
        if matches(port, power) or matches(port, ground):
            use = "POWER" if matches(port, power) else "GROUND"
            found[port] = ("INOUT", use)
            continue
        directions = [name for name, patterns in (("INPUT", inputs), ("OUTPUT", outputs)) if matches(port, patterns)]
        if len(directions) != 1:
            raise LefError(f"port {port} is given {len(directions)} directions, expected one")
        found[port] = (directions[0], "ANALOG" if matches(port, analog) else "SIGNAL")
    return found


def rectangles(region):
    """A merged region as rectangles, in um."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not part.is_box():
                raise LefError(f"a metal shape at {part.bbox()} is not made of rectangles")
            boxes.append(part.bbox())
    return boxes


def pins(layout, top):
    """Every labelled pin box, by port name: {name: [(metal, box), ...]}."""
    found = {}
    for metal, (layer, datatype, pin, text) in METALS.items():
        pin_region = db.Region(top.begin_shapes_rec(layout.layer(layer, pin)))
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        for shape in top.shapes(layout.layer(layer, text)).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            where = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))
            boxes = list(pin_region.interacting(where).each())
            if not boxes:
                raise LefError(f"label {name} on {metal} has no pin box under it")
            for box in boxes:
                if not (db.Region(box) - metal_region).is_empty():
                    raise LefError(f"pin box of {name} on {metal} is not all on {metal}")
                found.setdefault(name, []).append((metal, box.bbox()))
    return found


def write(layout, top, ports, stream):
    """Write the abstract; ports maps each port name to its DIRECTION and USE."""
    unit = layout.dbu
    size = top.bbox()
    if size.empty():
        raise LefError(f"cell {top.name} is empty")
    found = pins(layout, top)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"no labelled pin for {', '.join(missing)}")

    # Shapes keep the GDS's coordinates, and ORIGIN puts its lower left corner at 0, 0.
    def rect(box):
        return f"RECT {box.left * unit:.3f} {box.bottom * unit:.3f} {box.right * unit:.3f} {box.top * unit:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;",
             f"  ORIGIN {-size.left * unit:.3f} {-size.bottom * unit:.3f} ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {size.width() * unit:.3f} BY {size.height() * unit:.3f} ;", "  SYMMETRY X Y ;"]
    for port, (direction, use) in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            boxes = [box for layer, box in found[port] if layer == metal]
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    # every other piece of metal, probe labels and pin metal outside its pin box included
    lines.append("  OBS")
    for metal, (layer, datatype, _, _) in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        for port in ports:
            region -= db.Region([box for layer_name, box in found[port] if layer_name == metal])
        boxes = rectangles(region)
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]
    stream.write("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--ports", required=True, help="port names, in order, separated by spaces")
    for name, use in (("inputs", "DIRECTION INPUT"), ("outputs", "DIRECTION OUTPUT"), ("analog", "USE ANALOG"),
                      ("power", "USE POWER"), ("ground", "USE GROUND")):
        parser.add_argument(f"--{name}", default="", help=f"name patterns of the ports with {use}")
    options = parser.parse_args(arguments)

    layout = db.Layout()
    layout.read(options.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"lef: {options.gds} holds {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    try:
        ports = kinds(options.ports.split(), options.inputs.split(), options.outputs.split(),
                      options.analog.split(), options.power.split(), options.ground.split())
        with open(options.lef, "w") as stream:
            write(layout, tops[0], ports, stream)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
