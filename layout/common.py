"""The kit's PCells for the layout scripts, and drawing helpers shared by the cells of the channel column."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"), str(KLAYOUT / "python")]

import klayout.db as db  # noqa: E402

# The kit's library writes each PCell's preprocessed code to the same name in the
# temporary folder and deletes it, so two scripts that load it at once break each
# other. Each script loads it in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="grovix-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# channel frame
# Both cells are HEIGHT tall, with vss along the bottom edge and vdd along the top edge,
# on Metal2 and on Metal1 over their ties. Rows of channels are stacked with every other
# row mirrored, so that rails abut rails of the same net. Wells, ties and oxide stay
# inside the frame.
HEIGHT = 28.0
VSS_RAIL = 1.2
VDD_RAIL = 1.3
EDGE = 0.62             # Activ to the left and right edges, where the PMOS wells end
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.5
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
GRID = 0.005
UNIT_GAP = 0.8          # Activ to Activ between devices that share no stripe

# the channel wire from the protection's p into the switch's a, on Metal2
CHANNEL_Y = VSS_RAIL + 0.3 + TRACK_WIDTH / 2


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    return float(text.rstrip("u"))


class Fingers:
    """Pitch and Activ width of ng fingers of gate length l, as the kit's PCells draw them."""

    @property
    def pitch(self):
        return um(self.l) + 0.38

    @property
    def width(self):
        return self.ng * self.pitch + 0.30


class Mos(Fingers):
    """A transistor with its source-drain stripes named left to right."""

    def __init__(self, kind, w, l, gate, stripes):
        self.kind, self.w, self.l, self.gate = kind, w, l, gate
        self.stripes = stripes.split()
        self.ng = len(self.stripes) - 1

    @property
    def finger(self):
        return um(self.w) / self.ng

    def stripe_xs(self, x):
        return [x + 0.15 + index * self.pitch for index in range(self.ng + 1)]

    def contacts(self, x):
        return [x + 0.34 + index * self.pitch + um(self.l) / 2 for index in range(self.ng)]

    def tap(self, x):
        return self.contacts(x)[self.ng // 2]


def nmos(w, l, gate, stripes):
    return Mos("n", w, l, gate, stripes)


def pmos(w, l, gate, stripes):
    return Mos("p", w, l, gate, stripes)


def place(devices, left):
    """x of each device; neighbours with the same net on their facing stripes and equal
    fingers share that stripe."""
    places, x, previous = [], left, None
    for device in devices:
        if previous is not None:
            shared = (previous.stripes[-1] == device.stripes[0] and previous.finger == device.finger)
            x += previous.width + (-0.30 if shared else UNIT_GAP)
        places.append(x)
        previous = device
    return places


# Metal2 tracks: each zone of a cell holds one track a net, packed into rows

def add_stripes(points, devices, zone, gate_zone, rail=None):
    """Record the x of each device's source-drain stripes in zone, those on the rail
    left out, and of its gate tap in gate_zone."""
    for device, x in devices:
        for net, stripe in zip(device.stripes, device.stripe_xs(x)):
            if net != rail:
                points[zone].setdefault(net, set()).add(round(stripe, 3))
        points[gate_zone].setdefault(device.gate, set()).add(round(device.tap(x), 3))


def trunk_columns(points, zones, grid, order, near):
    """One Metal3 column from grid for each net on more than one zone, as close as it can
    stand to the middle of the net's stripes in the zones that near gives, and apart from
    every column whose reach of zones overlaps its own. Nets take their places in the
    order that order gives them."""
    columns = {}
    nets = sorted({net for zone in zones for net in points[zone]
                   if sum(net in points[other] for other in zones) > 1})
    for net in sorted(nets, key=order):
        reach = [index for index, zone in enumerate(zones) if net in points[zone]]
        middle = near(net)
        low = max(min(points[zone][net]) for zone in middle)
        high = min(max(points[zone][net]) for zone in middle)
        centre = (low + high) / 2

        def free(x):
            return all(abs(x - other) > TRUNK_PITCH - 0.01 or span[1] < reach[0] or span[0] > reach[-1]
                       for other, span in columns.values())

        x = min((x for x in grid if free(x)), key=lambda x: abs(x - centre))
        columns[net] = (x, (reach[0], reach[-1]))
    return {net: x for net, (x, _) in columns.items()}


def drop_lone_stripes(points):
    """Leave out a net that only joins neighbours through their shared stripe."""
    for zone in points:
        for net in list(points[zone]):
            if len(points[zone][net]) == 1 and sum(net in points[other] for other in points) == 1:
                del points[zone][net]
    return points


def track_spans(points, trunks, ports, width):
    """(low, high) of each net's track in each zone, over its stripes and its trunk. A port
    runs out to the cell edge that PORTS names for it."""
    spans = {zone: {} for zone in points}
    for zone in points:
        for net, xs in points[zone].items():
            xs = list(xs) + ([trunks[net]] if net in trunks else [])
            low, high = min(xs) - 0.25, max(xs) + 0.25
            if high - low < 0.8:
                low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
            if ports.get(net, (None,))[0] == zone:
                low, high = (0.0, high) if ports[net][1] == "left" else (low, width)
            spans[zone][net] = (low, high)
    return spans


def pack(spans, pinned=None):
    """Rows for (net, low, high) spans, first fit from the left edge; pinned ones first."""
    pinned = pinned or {}
    rows, ends = {}, []
    for net in sorted(spans, key=lambda net: (net not in pinned, spans[net][0])):
        low, high = spans[net]
        if net in pinned:
            row = pinned[net]
        else:
            row = next((index for index, end in enumerate(ends)
                        if end + 0.3 < low and index not in pinned.values()), len(ends))
        while len(ends) <= row:
            ends.append(-1e9)
        ends[row] = high
        rows[net] = row
    return rows, len(ends)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def shape(self, layer, box):
        box = [snap(value) for value in box]
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(*box))

    def pcell(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(rotation, False, x, y)))

    # Via pads match the 0.2 um Metal2 tracks, to avoid notches at their edges.
    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.shape(VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        self.shape(METAL1, (x - 0.11, y - 0.145, x + 0.11, y + 0.145))
        self.shape(METAL2, (x - 0.145, y - 0.1, x + 0.145, y + 0.1))

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.shape(VIA2, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        self.shape(METAL2, (x - 0.145, y - 0.1, x + 0.145, y + 0.1))
        self.shape(METAL3, (x - 0.15, y - 0.145, x + 0.15, y + 0.145))

    def label(self, net, layer, box):
        self.shape(layer, box)
        self.shape(PIN[layer], box)
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(x, y)))

    def mos(self, device, x, base, side):
        """Draw a device with its Activ from base up, and its gate strap on side -1 (below)
        or +1 (above). Returns the y of the strap."""
        name = "nmosHV" if device.kind == "n" else "pmosHV"
        self.pcell(name, {"w": device.w, "l": device.l, "ng": str(device.ng)}, x, base)
        length = um(device.l)
        edge = base if side < 0 else base + device.finger

        def band(near, far):
            return sorted((edge + side * near, edge + side * far))

        first = x + 0.34
        last = first + (device.ng - 1) * device.pitch + length
        low, high = band(0.16, 0.56)
        self.shape(GATPOLY, (first, low, last, high))
        contacts = device.contacts(x)
        low, high = band(0.28, 0.44)
        for contact in contacts:
            self.shape(CONT, (contact - 0.08, low, contact + 0.08, high))
        # at least 0.36 um long, for the Metal1 area rule on one-finger devices
        low, high = band(0.23, 0.49)
        reach = max(0.13, 0.18 - (contacts[-1] - contacts[0]) / 2)
        self.shape(METAL1, (contacts[0] - reach, low, contacts[-1] + reach, high))
        return edge + side * 0.36

    def tracks(self, track_y, spans, trunks):
        """Metal2 tracks at their heights (track_y by zone and net) over their spans, and
        the Metal3 trunks that join a net's tracks in different zones."""
        for (zone, net), y in track_y.items():
            low, high = spans[zone][net]
            self.shape(METAL2, (low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2))
        for net, x in trunks.items():
            ys = [y for (zone, other), y in track_y.items() if other == net]
            for y in ys:
                self.via2(x, y)
            self.shape(METAL3, (x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, max(ys) + 0.2))

    def rails(self, width, ptap=None, ntap=None, height=HEIGHT):
        """vss along the bottom edge with a substrate tie under it, vdd along the top edge
        with an n-well tie under it; each tie spans (x0, x1), by default the width. The
        caller draws the NWell."""
        ptap = ptap or (EDGE, width - EDGE)
        ntap = ntap or (EDGE, width - EDGE)
        self.pcell("ptap1", {"w": f"{ptap[1] - ptap[0]:.3f}u", "l": "0.6u"}, ptap[0], 0.3)
        self.shape(METAL1, (0, 0, width, VSS_RAIL))

        # NWell must enclose the tie by 0.62 um inside the oxide (NW.e1), so the tie
        # keeps that far below the top edge.
        self.pcell("ntap1", {"w": f"{ntap[1] - ntap[0]:.3f}u", "l": "0.6u"}, ntap[0], height - 1.22)
        self.shape(METAL1, (ntap[0], height - VDD_RAIL, ntap[1], height))

        # The buried layer under the tie runs out to the edges of its well, so that it
        # joins the next cell's and the mirrored row's without a notch (NBL.b).
        self.shape(NBULAY, (ntap[0] - 0.62, height - 1.46, ntap[1] + 0.62, height))

        self.label("vss", METAL2, (0, 0, width, VSS_RAIL))
        self.label("vdd", METAL2, (0, height - VDD_RAIL, width, height))
        for low, high, y in ((0, width, VSS_RAIL / 2), (ntap[0], ntap[1], height - VDD_RAIL / 2)):
            count = int((high - low - 1.0) / 0.8)
            for index in range(count + 1):
                self.via1(low + 0.5 + index * (high - low - 1.0) / count, y)

    def box(self, layer, x0, y0, x1, y1):
        self.shape(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def vertical(self, layer, x, y0, y1, width=0.2):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=0.2):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def ring(self, kind, x0, y0, x1, y1, rail):
        """Tie strips 0.6 um wide along the inside of a box, abutting at the corners; the
        side on the rail ("top" or "bottom") is the rail's own tie, and with rail None
        the ring draws all four sides."""
        name = "ptap1" if kind == "p" else "ntap1"
        pieces = {"top": (x0, y1 - 0.6, x1, y1), "bottom": (x0, y0, x1, y0 + 0.6)}
        if rail is not None:
            pieces.pop(rail)
        pieces["left"] = (x0, y0 + 0.6, x0 + 0.6, y1 - 0.6)
        pieces["right"] = (x1 - 0.6, y0 + 0.6, x1, y1 - 0.6)
        for left, low, right, high in pieces.values():
            self.pcell(name, {"w": f"{right - left:.3f}u", "l": f"{high - low:.3f}u"}, left, low)
            self.shape(METAL1, (left, low, right, high))

    def write(self, path):
        out = Path(path)
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        box = self.top.dbbox()
        print(f"{out}: {box.width():.2f} um x {box.height():.2f} um")
