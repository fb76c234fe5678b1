"""Layout of grovix_core, the OTA with its bias generator, drawn with the kit's PCells."""

import sys
from pathlib import Path

from common import db  # the kit's PCells, loaded once for every layout script

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)

PORTS = ["inp", "inn", "out", "ibias", "en", "vdd", "vss"]

# Inner nets that the benches probe, labelled so that they keep their names
PROBED = {"tail": "xota_tail", "foldl": "xota_foldl", "foldr": "xota_foldr", "mirror": "xota_mirror",
          "srcl": "xota_srcl", "srcr": "xota_srcr",
          "vbt": "vbt", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "enb": "enb"}

POWER = {"vdd", "vss", "tail"}

# spacing
UNIT_GAP = 0.8          # Activ to Activ between neighbouring devices of a row
TRACK_SPACE = 0.3       # Metal2 tracks, above the 0.24 um wide-line rule
SIGNAL_WIDTH = 0.2
POWER_WIDTH = 0.6
ZONE_MARGIN = 0.6       # Activ edge to the first track
ROW_SPACE = 0.8         # last gate track to the next row's first source-drain track
WELL_SPACE = 4.5        # rows in wells of different nets (nBuLay to foreign NWell 2.2 um)
TRUNK_PITCH = 0.7
TRUNK_WIDTH = 0.3
POWER_TRUNK_WIDTH = 1.2


def um(text):
    return float(text.rstrip("u"))


class Mos:
    def __init__(self, kind, w, l, ng, d, g, s, name=""):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.d, self.g, self.s, self.name = d, g, s, name

    @property
    def finger(self):
        return um(self.w) / self.ng

    @property
    def width(self):
        return self.ng * (um(self.l) + 0.38) + 0.30


class Tie:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width = 1.0


def dummy(kind, w, l, net):
    return Mos(kind, w, l, 1, net, net, net, "dummy")


# device rows, top to bottom
# The well of each PMOS row is named by its body net. The input quad sits in its own
# well on the tail node, common-centroid over its two rows.
def rows():
    pmos = lambda *a, **k: Mos("p", *a, **k)
    nmos = lambda *a, **k: Mos("n", *a, **k)
    ntap = lambda net="vdd": Tie("n", net)
    ptap = lambda: Tie("p", "vss")

    def quad(order):
        units = {"A": pmos("50u", "1u", 2, "foldl", "inp", "tail"),
                 "B": pmos("50u", "1u", 2, "foldr", "inn", "tail")}
        edge = dummy("p", "25u", "1u", "tail")
        return [ntap("tail"), edge] + [units[side] for side in order] + [edge, ntap("tail")]

    def bottom(order):
        units = {"L": nmos("50u", "3u", 2, "foldl", "mirror", "vss"),
                 "R": nmos("50u", "3u", 2, "foldr", "mirror", "vss")}
        edge = dummy("n", "25u", "3u", "vss")
        left = [units[side] for side in order[:3]]
        right = [units[side] for side in order[3:]]
        return [ptap(), edge] + left + [ptap()] + right + [edge, ptap()]

    return [
        ("vdd", [
            ntap(),
            pmos("100u", "2u", 10, "tail", "vbt", "vdd", "tail"),
            pmos("10u", "2u", 2, "vbt", "vbt", "vdd", "vbt diode"),
            ntap(),
            pmos("2u", "0.5u", 1, "vbt", "en", "vdd"),
            pmos("2u", "0.5u", 1, "vbp", "en", "vdd"),
            pmos("2u", "0.5u", 1, "vcp", "en", "vdd"),
            pmos("2u", "0.5u", 1, "enb", "en", "vdd"),
            ntap(),
        ]),
        ("vdd", [
            ntap(),
            dummy("p", "10u", "4u", "vdd"),
            pmos("20u", "4u", 2, "srcl", "vbp", "vdd"),
            pmos("20u", "4u", 2, "srcr", "vbp", "vdd"),
            pmos("20u", "4u", 2, "srcl", "vbp", "vdd"),
            pmos("20u", "4u", 2, "srcr", "vbp", "vdd"),
            dummy("p", "10u", "4u", "vdd"),
            ntap(),
            pmos("8u", "4u", 2, "vbp", "vbp", "vdd", "vbp diode"),
            pmos("8u", "4u", 2, "vcn", "vbp", "vdd"),
            ntap(),
        ]),
        ("vdd", [
            ntap(),
            dummy("p", "25u", "1u", "vdd"),
            pmos("100u", "1u", 4, "mirror", "vcp", "srcl"),
            pmos("100u", "1u", 4, "out", "vcp", "srcr"),
            dummy("p", "25u", "1u", "vdd"),
            pmos("2u", "4u", 1, "vcp", "vcp", "vdd", "vcp diode"),
            ntap(),
            pmos("2u", "0.5u", 1, "srcl", "en", "vdd"),
            pmos("2u", "0.5u", 1, "srcr", "en", "vdd"),
            ntap(),
        ]),
        ("tail", quad("ABBA")),
        ("tail", quad("BAAB")),
        (None, [
            ptap(),
            dummy("n", "25u", "1u", "vss"),
            nmos("200u", "1u", 8, "mirror", "vcn", "foldl"),
            ptap(),
            nmos("200u", "1u", 8, "out", "vcn", "foldr"),
            dummy("n", "25u", "1u", "vss"),
            nmos("4.8u", "3u", 1, "vcn", "vcn", "vss", "vcn diode"),
            ptap(),
            nmos("2u", "0.6u", 1, "tail", "enb", "vss"),
            nmos("2u", "0.6u", 1, "foldl", "enb", "vss"),
            nmos("2u", "0.6u", 1, "foldr", "enb", "vss"),
            nmos("2u", "0.6u", 1, "mirror", "enb", "vss"),
            ptap(),
        ]),
        (None, bottom("LRLRLR")),
        (None, bottom("RLRLRL")),
        (None, [
            ptap(),
            nmos("10u", "4u", 2, "ibias", "ibias", "vss", "reference"),
            nmos("10u", "4u", 2, "vbp", "ibias", "vss"),
            nmos("10u", "4u", 2, "vbt", "ibias", "vss"),
            nmos("10u", "4u", 2, "vcp", "ibias", "vss"),
            ptap(),
            nmos("2u", "0.6u", 1, "ibias", "enb", "vss"),
            nmos("2u", "0.6u", 1, "vcn", "enb", "vss"),
            nmos("1u", "0.6u", 1, "enb", "en", "vss"),
            ptap(),
        ]),
    ]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("grovix_core")
        self.cells = {}
        self.tracks = {}    # net -> list of (y, x_right, width)
        self.activ = []     # (well, box)

    def shape(self, layer, box):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(*box))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DTrans(x, y)))

    def via1(self, x, y):
        self.shape(VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        self.shape(METAL1, (x - 0.11, y - 0.145, x + 0.11, y + 0.145))

    def via2(self, x, y):
        self.shape(VIA2, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    # tracks of one zone, stacked away from the row
    def zone(self, nets, start, direction):
        places, y = {}, start
        for net in nets:
            width = POWER_WIDTH if net in POWER else SIGNAL_WIDTH
            centre = y + direction * width / 2
            places[net] = (centre, width)
            y += direction * (width + TRACK_SPACE)
        return places, y

    def track(self, net, centre, width, x):
        self.tracks.setdefault(net, []).append([centre, x, width])

    def row(self, well, items, top, left):
        heights = [item.finger for item in items if isinstance(item, Mos)]
        height = max(heights)

        # source-drain nets above the row, gate nets below it
        sd_nets, gate_nets = [], []
        for item in items:
            nets = [item.net] if isinstance(item, Tie) else [item.s, item.d]
            sd_nets += [net for net in nets if net not in sd_nets]
            if isinstance(item, Mos) and item.g not in gate_nets:
                gate_nets.append(item.g)
        sd_places, bottom_of_zone = self.zone(sd_nets, top, -1)
        base = bottom_of_zone - ZONE_MARGIN + TRACK_SPACE - height
        gate_places, end = self.zone(gate_nets, base - 0.49 - ZONE_MARGIN, -1)

        reach = {}
        x = left
        for item in items:
            if isinstance(item, Tie):
                self.tie(item, x, base, height, sd_places, reach)
                self.activ.append((well, (x, base, x + item.width, base + height)))
            else:
                self.mos(item, x, base, sd_places, gate_places, reach)
                self.activ.append((well, (x, base, x + item.width, base + item.finger)))
            x += item.width + UNIT_GAP

        for places in (sd_places, gate_places):
            for net, (centre, width) in places.items():
                self.track(net, centre, width, reach[(net, centre)])
        return end + TRACK_SPACE - ROW_SPACE, x

    def tie(self, item, x, base, height, places, reach):
        name = "ntap1" if item.kind == "n" else "ptap1"
        self.pcell(name, {"w": "1u", "l": f"{height:g}u"}, x, base)
        centre, _ = places[item.net]
        self.shape(METAL1, (x + 0.35, base + height - 0.2, x + 0.65, centre + 0.145))
        self.via1(x + 0.5, centre)
        reach[(item.net, centre)] = max(reach.get((item.net, centre), 0), x + 0.65)

    def mos(self, item, x, base, sd_places, gate_places, reach):
        name = "nmosHV" if item.kind == "n" else "pmosHV"
        self.pcell(name, {"w": item.w, "l": item.l, "ng": str(item.ng)}, x, base)
        length, finger = um(item.l), item.finger
        pitch = length + 0.38

        # source and drain stripes up to their tracks
        for index in range(item.ng + 1):
            net = item.s if index % 2 == 0 else item.d
            centre, _ = sd_places[net]
            stripe = x + 0.15 + index * pitch
            self.shape(METAL1, (stripe - 0.11, base + finger - 0.3, stripe + 0.11, centre + 0.145))
            self.via1(stripe, centre)
            reach[(net, centre)] = max(reach.get((net, centre), 0), stripe + 0.2)

        # gate strap under the fingers
        first = x + 0.34
        last = x + 0.34 + (item.ng - 1) * pitch + length
        self.shape(GATPOLY, (first, base - 0.56, last, base - 0.16))
        contacts = [x + 0.34 + index * pitch + length / 2 for index in range(item.ng)]
        for contact in contacts:
            self.shape(CONT, (contact - 0.08, base - 0.44, contact + 0.08, base - 0.28))
        self.shape(METAL1, (contacts[0] - 0.13, base - 0.49, contacts[-1] + 0.13, base - 0.23))

        # gate down to its track
        centre, _ = gate_places[item.g]
        tap = contacts[len(contacts) // 2]
        self.shape(METAL1, (tap - 0.11, centre - 0.145, tap + 0.11, base - 0.3))
        self.via1(tap, centre)
        reach[(item.g, centre)] = max(reach.get((item.g, centre), 0), tap + 0.2)

    def wells(self):
        # one n-well rectangle for each run of PMOS rows, named by its body net
        groups = {}
        for well, box in self.activ:
            if well is not None:
                groups.setdefault(well, []).append(box)
        for boxes in groups.values():
            self.shape(NWELL, (min(box[0] for box in boxes) - 0.7, min(box[1] for box in boxes) - 0.7,
                               max(box[2] for box in boxes) + 0.7, max(box[3] for box in boxes) + 0.7))

        every = [box for _, box in self.activ]
        self.shape(THICKGATEOX, (min(box[0] for box in every) - 0.4, min(box[1] for box in every) - 1.0,
                                 max(box[2] for box in every) + 0.4, max(box[3] for box in every) + 0.4))

    def trunks(self, left):
        # one Metal3 trunk a net, left of the rows; ports reach out further left on Metal2
        order = sorted(self.tracks, key=lambda net: (net not in PORTS, net))
        x = left
        places = {}
        for net in reversed(order):
            width = POWER_TRUNK_WIDTH if net in ("vdd", "vss") else TRUNK_WIDTH
            x -= width / 2
            places[net] = x
            x -= width / 2 + TRUNK_PITCH - TRUNK_WIDTH
        edge = x - 1.0

        for net, tracks in self.tracks.items():
            trunk = places[net]
            width = POWER_TRUNK_WIDTH if net in ("vdd", "vss") else TRUNK_WIDTH
            start = edge if net in PORTS else trunk - 0.2
            for centre, right, track_width in tracks:
                self.shape(METAL2, (start, centre - track_width / 2, right, centre + track_width / 2))
                self.via2(trunk, centre)
            if len(tracks) > 1:
                ys = [centre for centre, _, _ in tracks]
                self.shape(METAL3, (trunk - width / 2, min(ys) - 0.2, trunk + width / 2, max(ys) + 0.2))
            else:
                self.shape(METAL3, (trunk - 0.15, tracks[0][0] - 0.3, trunk + 0.15, tracks[0][0] + 0.3))

            label = net if net in PORTS else PROBED.get(net)
            if label:
                centre, _, track_width = tracks[0]
                box = (start, centre - track_width / 2, start + 0.6, centre + track_width / 2)
                self.shape(METAL2_PIN, box)
                text = db.DText(label, db.DTrans(start + 0.3, centre))
                self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(text)

    def draw(self):
        top, left = 0.0, 0.0
        previous = "start"
        for well, items in rows():
            if previous != "start" and well != previous:
                top -= WELL_SPACE
            top, _ = self.row(well, items, top, left)
            previous = well
        self.wells()
        self.trunks(left - 1.0)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    drawing.draw()
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f"{out}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
