"""Layout of grovix, the whole macro: eight channels and the bypass switch in a column beside grovix_core."""

import sys
from pathlib import Path

import klayout.db as db

METAL2 = (10, 0)
METAL3 = (30, 0)
VIA2 = (29, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

LEAVES = ["grovix_core", "grovix_prot", "grovix_tgate", "grovix_bypass"]
CHANNELS = 8
TRIM_BITS = 7
GRID = 0.005

# lanes between the column and the core, left to right, with their Metal3 widths
LANES = [("vdd", 1.2), ("vss", 1.2), ("mux", 0.3), ("out", 0.3), ("en", 0.3), ("en_core", 0.3), ("ibias", 0.3)]
LANE_SPACE = 0.5
LANE_MARGIN = 0.6           # column and core to the nearest lane
WIRE_SPACE = 0.3            # Metal2 between wires of different nets in the gap
VIA_PITCH = 0.5             # Via2 arrays, above the 0.29 um space of large arrays (V2.b1)
COLUMN_STEP = 0.1

# which lane each core port joins; inn is the follower connection to out
CORE_LANES = {"vdd": "vdd", "vss": "vss", "inp": "mux", "out": "out", "inn": "out", "en": "en_core", "ibias": "ibias"}
BYPASS_LANES = {"vdd": "vdd", "vss": "vss", "mux": "mux", "out": "out", "en": "en", "en_core": "en_core"}


def snap(value):
    return round(value / GRID) * GRID


def read(path, layout):
    """Copy the top cell of a GDS with its tree into layout, and return it with its
    port boxes by name. The leaf's labels are dropped, so that only the macro's
    labels name nets."""
    source = db.Layout()
    source.read(str(path))
    leaf = source.top_cells()[0]

    # The kit's PCell variants have the same names in every file (nmosHV, nmosHV$1, ...),
    # so all three files read into one layout would merge different devices by name.
    # copy_tree makes new cells with names of their own.
    count = layout.cells()
    cell = layout.create_cell(leaf.name)
    cell.copy_tree(leaf)
    if layout.cells() - count != source.cells():
        sys.exit(f"grovix: cells of {path} were merged with cells already copied")

    ports = {}
    for metal in (METAL2, METAL3):
        pins = db.Region(cell.shapes(layout.layer(*PIN[metal])))
        texts = cell.shapes(layout.layer(*TEXT[metal]))
        for text in texts.each():
            spot = db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1))
            ports[text.text_string] = pins.interacting(spot).bbox().to_dtype(layout.dbu)
        texts.clear()
    return cell, ports


def placement(cell, x, y, mirror=False):
    """Put the cell's lower left corner at x, y; mirror turns it upside down."""
    box = cell.dbbox()
    if mirror:
        return db.DTrans(db.DTrans.M0, x - box.left, y + box.top)
    return db.DTrans(x - box.left, y - box.bottom)


class Macro:
    def __init__(self, folder, name="grovix"):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.leaves = {name: read(Path(folder) / f"{name}.gds", self.layout) for name in LEAVES}

    def shape(self, layer, box):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(*[snap(value) for value in box]))

    def label(self, net, layer, box):
        self.shape(layer, box)
        self.shape(PIN[layer], box)
        x, y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(x, y)))

    def via_array(self, x0, x1, y0, y1, layer=VIA2):
        columns = max(1, int((x1 - x0 - 0.29) / VIA_PITCH) + 1)
        rows = max(1, int((y1 - y0 - 0.29) / VIA_PITCH) + 1)
        for column in range(columns):
            for row in range(rows):
                x = (x0 + x1) / 2 + (column - (columns - 1) / 2) * VIA_PITCH
                y = (y0 + y1) / 2 + (row - (rows - 1) / 2) * VIA_PITCH
                self.shape(layer, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    def tap(self, lane, pin, edge):
        """The Metal2 wire from a port's edge over to its lane, as (lane, box)."""
        x, width = self.lanes[lane]
        reach = max(width / 2, 0.145)
        end = x + reach if edge < x else x - reach
        return lane, (min(edge, end), pin.bottom, max(edge, end), pin.top)

    def channel_places(self, bottom):
        places = []
        for index in range(CHANNELS):
            y = bottom + index * self.row
            mirror = index % 2 == 1
            prot = placement(self.leaves["grovix_prot"][0], 0, y, mirror)
            tgate = placement(self.leaves["grovix_tgate"][0], self.prot_width, y, mirror)
            places.append((prot, tgate))
        return places

    def channel_taps(self, places):
        taps = []
        for _, tgate in places:
            ports = {net: tgate * box for net, box in self.leaves["grovix_tgate"][1].items()}
            taps.append(self.tap("mux", ports["b"], ports["b"].right))
            taps += [self.tap(net, ports[net], ports[net].right) for net in ("vdd", "vss")]
        return taps

    def bypass_place(self, bottom):
        """On top of the column, against the lanes. The top channel is mirrored, so its
        vss rail meets the bypass switch's."""
        bypass = self.leaves["grovix_bypass"][0]
        return placement(bypass, self.column_width - bypass.dbbox().width(), bottom + CHANNELS * self.row)

    def bypass_taps(self, place):
        ports = {net: place * box for net, box in self.leaves["grovix_bypass"][1].items()}
        return [self.tap(lane, ports[net], ports[net].right) for net, lane in BYPASS_LANES.items()]

    def column_taps(self, bottom):
        return self.channel_taps(self.channel_places(bottom)) + self.bypass_taps(self.bypass_place(bottom))

    def join(self, taps):
        """Draw the wires onto the lanes with their vias, and return where they meet
        each lane. The rails of two rows that abut make one wire."""
        ends = {}
        for lane in self.lanes:
            wires = db.Region([db.DBox(*box).to_itype(self.layout.dbu) for net, box in taps if net == lane])
            x, width = self.lanes[lane]
            for wire in wires.merged().each():
                box = wire.bbox().to_dtype(self.layout.dbu)
                self.shape(METAL2, (box.left, box.bottom, box.right, box.top))
                if box.height() < 0.29:
                    y = box.center().y
                    self.shape(METAL3, (x - width / 2, y - 0.145, x + width / 2, y + 0.145))
                self.via_array(x - width / 2, x + width / 2, box.bottom, box.top)
                ends.setdefault(lane, []).extend([box.bottom, box.top])
        return ends

    @staticmethod
    def clash(taps):
        for index, (net, box) in enumerate(taps):
            for other, near in taps[index + 1:]:
                apart = max(near[0] - box[2], box[0] - near[2], near[1] - box[3], box[1] - near[3])
                if net != other and apart < WIRE_SPACE - 0.001:
                    return f"{net} and {other} meet at y {max(box[1], near[1]):.2f}"
        return None

    def draw(self):
        core, core_ports = self.leaves["grovix_core"]
        prot, _ = self.leaves["grovix_prot"]
        tgate, _ = self.leaves["grovix_tgate"]
        self.row, self.prot_width = prot.dbbox().height(), prot.dbbox().width()
        if abs(tgate.dbbox().height() - self.row) > 0.001:
            sys.exit("grovix: grovix_prot and grovix_tgate differ in height")
        if CHANNELS % 2 != 0:
            sys.exit("grovix: the bypass switch needs a mirrored channel at the top of the column")
        bypass, bypass_ports = self.leaves["grovix_bypass"]
        column = CHANNELS * self.row + bypass.dbbox().height()
        height = max(core.dbbox().height(), column)

        # lanes in the gap between the column and the core
        self.column_width = self.prot_width + tgate.dbbox().width()
        x = self.column_width + LANE_MARGIN
        self.lanes = {}
        for net, width in LANES:
            self.lanes[net] = (x + width / 2, width)
            x += width + LANE_SPACE
        core_place = placement(core, x - LANE_SPACE + LANE_MARGIN, (height - core.dbbox().height()) / 2)
        self.height, self.core_box = height, core_place * core.dbbox()
        self.top.insert(db.DCellInstArray(core.cell_index(), core_place))
        ports = self.core_ports = {net: core_place * box for net, box in core_ports.items()}
        core_taps = [self.tap(lane, ports[net], ports[net].left) for net, lane in CORE_LANES.items()]

        # trim pins, on the core's own Metal3 lines at the bottom edge
        for index in range(TRIM_BITS):
            pin = ports[f"trim{index}"]
            if pin.bottom > 0.001:
                sys.exit(f"grovix: trim{index} of grovix_core does not reach the bottom edge")
            self.label(f"trim{index}", METAL3, (pin.left, pin.bottom, pin.right, pin.top))

        # The column starts centred on the core and moves down until none of the
        # channels' wires in the gap meets one of the core's.
        bottom = (height - column) / 2
        while self.clash(core_taps + self.column_taps(bottom)):
            bottom -= COLUMN_STEP
            if bottom < 0:
                sys.exit("grovix: no place for the column beside the core")
        self.bottom = bottom
        places = self.channel_places(bottom)
        bypass_place = self.bypass_place(bottom)

        # bypass switch, with byp at the left edge on Metal2 across the empty corner
        self.top.insert(db.DCellInstArray(bypass.cell_index(), bypass_place))
        byp = bypass_place * bypass_ports["byp"]
        self.shape(METAL2, (0, byp.bottom, byp.right, byp.top))
        self.label("byp", METAL2, (0, byp.bottom, byp.width(), byp.top))

        # channels, with the pads and selects at the left edge
        for index, (prot_place, tgate_place) in enumerate(places):
            self.top.insert(db.DCellInstArray(prot.cell_index(), prot_place))
            self.top.insert(db.DCellInstArray(tgate.cell_index(), tgate_place))
            pad = prot_place * self.leaves["grovix_prot"][1]["pad"]
            self.label(f"in{index}", METAL2, (pad.left, pad.bottom, pad.right, pad.top))

            # on Metal3 across the protection, which has none
            sel = tgate_place * self.leaves["grovix_tgate"][1]["sel"]
            self.shape(METAL3, (0, sel.bottom, sel.right, sel.top))
            self.label(f"sel{index}", METAL3, (0, sel.bottom, sel.width(), sel.top))

        ends = self.join(core_taps + self.column_taps(bottom))

        # lanes; out, en and vdd reach the top edge, ibias and vss the bottom edge
        for net, (x, width) in self.lanes.items():
            low = 0 if net in ("ibias", "vss") else min(ends[net])
            high = height if net in ("out", "en", "vdd") else max(ends[net])
            box = (x - width / 2, low, x + width / 2, high)
            if net in ("vdd", "vss"):
                self.label(net, METAL3, box)
                continue
            self.shape(METAL3, box)
            if net not in ("mux", "en_core"):
                edge = (high - 0.6, high) if high == height else (low, low + 0.6)
                self.label(net, METAL3, (box[0], edge[0], box[2], edge[1]))


def main(kind=Macro, name="grovix"):
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds")
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else "build/gds")
    macro = kind(folder, name)
    macro.draw()

    # Plain cells only: the copies carry no PCell context to be rebuilt by a reader.
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    out.parent.mkdir(parents=True, exist_ok=True)
    macro.layout.write(str(out), options)
    box = macro.top.dbbox()
    print(f"{out}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
