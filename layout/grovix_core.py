"""Layout of grovix_core, the OTA with its bias generator and offset trim, drawn with the kit's PCells."""

import sys
from pathlib import Path

from common import Fingers, db, um  # the kit's PCells, loaded once for every layout script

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

METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

PORTS = ["inp", "inn", "out", "ibias", "en", "vdd", "vss"]
TRIMS = [f"trim{bit}" for bit in range(7)]

# Inner nets that the benches probe, labelled so that they keep their names
PROBED = {"tail": "xota_tail", "foldl": "xota_foldl", "foldr": "xota_foldr", "mirror": "xota_mirror",
          "srcl": "xota_srcl", "srcr": "xota_srcr",
          "vbt": "vbt", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "enb": "enb",
          "unit": "xota_xtrim_unit", "ga": "xota_xtrim_ga", "rs": "xota_xtrim_rs", "sum": "xota_xtrim_sum"}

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

# trim DAC
# Its nets run on Metal3 lines over its own rows, one lane a net, so the left trunks
# keep their count. The lanes sit over the middle of the rows that they join.
LANES = ["vbt", "vbp", "ga", "gb", "rs", "signb", "vss", "unit", "n0", "n1", "n2", "n3", "n4", "n5", "da"]
LANE_START = 55.6
WELL_TIE_SPACE = 1.5    # NWell edge to the next substrate tie or NMOS
SINK_LEFT_SPACE = 1.7   # input quad's NWell to the sink array
SUPPLY_LEFT = 47.0      # the supply row, clear of the PMOS cascodes' tracks

# Sink array: 0.5/16 um unit fingers turned upright, a column a finger, in two rows
# about a shared substrate tie. The lower row is the upper one turned by 180 degrees,
# with a dummy across from the least significant finger F, so every bit is
# point-symmetric about the array's centre. Each row has two gate plates: the sinks,
# the unit diode U and their dummies x on unit, and the difference mirror L (XMla)
# and M (XMlb) interleaved between dummies y on da.
COLUMNS = {"A": "n5", "B": "n4", "C": "n3", "D": "n2", "E": "n1", "F": "n0", "U": "unit", "x": "vss",
           "L": "da", "M": "unit", "y": "vss"}
SINK_ROW = "xUABACAUBADABUACABAUFEABACAUBADABUACABAUx"
MIRROR_ROW = "yLMMLy"
COLUMN_L = 16.0         # unit finger length, along the column
COLUMN_W = 0.5
COLUMN_PITCH = 0.9
COLUMN_HEIGHT = COLUMN_L + 0.68    # Activ of one turned finger
PLATE_END = 0.9         # poly past the outer column, for the plate's contacts
PLATE_GAP = 1.8         # between the sink plate's and the mirror plate's outer columns
TIE_GAP = 0.45          # substrate tie's Activ to the columns' Activ


class Mos(Fingers):
    def __init__(self, kind, w, l, ng, d, g, s, name=""):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.d, self.g, self.s, self.name = d, g, s, name

    @property
    def finger(self):
        return um(self.w) / self.ng


class Tie:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width = 1.0


def dummy(kind, w, l, net):
    return Mos(kind, w, l, 1, net, net, net, "dummy")


class Strip(Fingers):
    """Fingers in one diffusion: the stripes between them named left to right, a gate net a finger."""

    def __init__(self, kind, finger, l, stripes, gates, well=None):
        self.kind, self.finger, self.l, self.well = kind, finger, l, well
        self.stripes, self.gates = stripes.split(), gates.split()
        self.ng = len(self.gates)
        if len(self.stripes) != self.ng + 1:
            raise ValueError(f"{stripes} does not fit {gates}")

    def runs(self):
        """(first, last, net) for each group of neighbouring fingers on one gate net."""
        groups = []
        for index, net in enumerate(self.gates):
            if groups and groups[-1][2] == net:
                groups[-1][1] = index
            else:
                groups.append([index, index, net])
        return groups


class Space:
    def __init__(self, width):
        self.width = width


def well_tie(net, well):
    tie = Tie("n", net)
    tie.well = well
    return tie


def substrate_tie():
    tie = Tie("p", "vss")
    tie.well = None
    return tie


# trim DAC rows, placed in the empty ends of the main rows
def trim_rows():
    pmos = lambda *a: Strip("p", *a, well="vdd")
    nmos = lambda *a: Strip("n", *a)
    return {
        # beside the PMOS cascodes, in the vdd well
        "supply": [
            well_tie("vdd", "vdd"),
            pmos(4.0, "4u", "vdd ga vdd ga vdd", "vbp vbp vbp vbp"),
            pmos(2.5, "2u", "vdd rs", "vbt"),
            pmos(2.0, "0.5u", "vdd signb", "trim6"),
            well_tie("vdd", "vdd"),
        ],
        # replica pair ABBA between dummies, in its own well on rs, then the gate-drop diode
        "replica": [
            well_tie("rs", "rs"),
            Strip("p", 5.0, "2u", "da da rs unit rs da da", "da ga gb gb ga da", well="rs"),
            well_tie("rs", "rs"),
            Space(0.7 + WELL_TIE_SPACE - 2 * UNIT_GAP),
            substrate_tie(),
            nmos(5.0, "4u", "vss gb vss gb vss", "gb gb gb gb"),
            substrate_tie(),
        ],
        # beside the NMOS cascodes: bit and sign switches, power-down
        "switches": [
            substrate_tie(),
            nmos(2.0, "0.6u", "unit vss", "enb"),
            nmos(2.0, "0.6u", "rs vss ga", "enb enb"),
            nmos(1.0, "0.6u", "signb vss", "trim6"),
            nmos(1.0, "0.6u", "foldr sum foldl", "trim6 signb"),
            nmos(1.0, "0.6u", "n0 sum n1", "trim0 trim1"),
            nmos(1.0, "0.6u", "n2 sum n3", "trim2 trim3"),
            nmos(1.0, "0.6u", "n4 sum n5", "trim4 trim5"),
            substrate_tie(),
        ],
    }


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
        self.local = {}     # trim DAC tracks: net -> list of (y, x_left, x_right)
        self.stacks = {}    # trim DAC gate via stacks: net -> list of (x, y)
        self.ends = []      # main rows: (top, next row's top, x after the last item)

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

    # A Metal2 track of the trim DAC from left to right, where a lane can land on it; a
    # joined track starts further left, at the end of a main row's track.
    def local_track(self, net, centre, width, left, right, start=None):
        self.shape(METAL2, (left if start is None else start, centre - width / 2, right, centre + width / 2))
        self.local.setdefault(net, []).append((centre, left, right))

    # trim DAC rows: tracks local to the row, joined by Metal3 lines
    def local_row(self, items, top, left, first=(), joins=(), stacked=None):
        stacked = stacked or {}
        strips = [item for item in items if isinstance(item, Strip)]
        height = max(item.finger for item in strips)

        sd_nets, gate_nets = list(first), []
        for item in items:
            if isinstance(item, Tie):
                nets = [item.net]
            elif isinstance(item, Strip):
                nets = item.stripes
                gate_nets += [net for _, _, net in item.runs()
                              if net not in gate_nets and net not in item.stripes and net not in stacked]
            else:
                nets = []
            sd_nets += [net for net in dict.fromkeys(nets) if net not in sd_nets]
        sd_places, bottom_of_zone = self.zone(sd_nets, top, -1)
        base = bottom_of_zone - ZONE_MARGIN + TRACK_SPACE - height
        gate_places, end = self.zone(gate_nets, base - 0.49 - ZONE_MARGIN, -1)

        x = left
        for item in items:
            if isinstance(item, Tie):
                self.tie(item, x, base, height, sd_places, {})
                self.activ.append((item.well, (x, base, x + item.width, base + height)))
            elif isinstance(item, Strip):
                self.strip(item, x, base, sd_places, gate_places, stacked)
                self.activ.append((item.well, (x, base, x + item.width, base + item.finger)))
            x += item.width + UNIT_GAP
        right = x - UNIT_GAP

        # Tracks span the row, so that a lane can land anywhere along it. Joined nets
        # continue a main row's track at the same height.
        for places in (sd_places, gate_places):
            for net, (centre, width) in places.items():
                start = left
                if net in joins:
                    main = [track for track in self.tracks[net] if abs(track[0] - centre) < 1e-6]
                    start = main[0][1]
                self.local_track(net, centre, width, left, right, start)
        return end + TRACK_SPACE - ROW_SPACE, right

    def strip(self, item, x, base, sd_places, gate_places, stacked):
        name = "nmosHV" if item.kind == "n" else "pmosHV"
        self.pcell(name, {"w": f"{item.finger * item.ng:g}u", "l": item.l, "ng": str(item.ng)}, x, base)
        length, pitch = um(item.l), item.pitch
        stripes = [x + 0.15 + index * pitch for index in range(item.ng + 1)]

        for stripe, net in zip(stripes, item.stripes):
            centre, _ = sd_places[net]
            self.shape(METAL1, (stripe - 0.11, base + item.finger - 0.3, stripe + 0.11, centre + 0.145))
            self.via1(stripe, centre)

        for first, last, net in item.runs():
            self.shape(GATPOLY, (x + 0.34 + first * pitch, base - 0.56, x + 0.34 + last * pitch + length, base - 0.16))
            contacts = [x + 0.34 + index * pitch + length / 2 for index in range(first, last + 1)]
            for contact in contacts:
                self.shape(CONT, (contact - 0.08, base - 0.44, contact + 0.08, base - 0.28))
            reach = max(0.13, 0.18 - (contacts[-1] - contacts[0]) / 2)
            band = [contacts[0] - reach, base - 0.49, contacts[-1] + reach, base - 0.23]

            # diodes and dummies: gate strap up to a stripe of its own net, inside the
            # group if there is one, else at the end of the strip
            inner = [index for index in range(first + 1, last + 1) if item.stripes[index] == net]
            outer = sorted((index for index in (first, last + 1) if item.stripes[index] == net),
                           key=lambda index: index not in (0, item.ng))
            if inner or outer:
                stripe = stripes[(inner or outer)[0]]
                band[0], band[2] = min(band[0], stripe - 0.11), max(band[2], stripe + 0.11)
                self.shape(METAL1, (stripe - 0.11, base - 0.49, stripe + 0.11, base + 0.3))
            elif net in stacked:
                self.stack(net, stacked[net] or contacts[len(contacts) // 2], base - 0.36)
            else:
                tap = contacts[len(contacts) // 2]
                centre, _ = gate_places[net]
                self.shape(METAL1, (tap - 0.11, centre - 0.145, tap + 0.11, base - 0.3))
                self.via1(tap, centre)
            self.shape(METAL1, tuple(band))

    # sink array: upright unit fingers, two rows about one substrate tie, tracks above and below
    def columns(self, top, left):
        upper = SINK_ROW + MIRROR_ROW
        lower = upper[::-1].replace("F", "x")
        xs, x = [], left + PLATE_END
        for index in range(len(upper)):
            xs.append(x)
            x += COLUMN_PITCH if index != len(SINK_ROW) - 1 else COLUMN_W + PLATE_GAP
        right = xs[-1] + COLUMN_W + PLATE_END
        mirrored = [left + right - COLUMN_W - x for x in reversed(xs)]

        order = ["vss", "da", "unit", "n5", "n4", "n3", "n2", "n1", "n0"]
        upper_places, bottom_of_zone = self.zone([net for net in order if net in {COLUMNS[c] for c in upper}],
                                                 top, -1)
        upper_base = bottom_of_zone + TRACK_SPACE - ZONE_MARGIN - COLUMN_HEIGHT
        tie_top = upper_base - TIE_GAP
        lower_base = tie_top - 0.6 - TIE_GAP - COLUMN_HEIGHT
        lower_places, end = self.zone([net for net in order if net in {COLUMNS[c] for c in lower}],
                                      lower_base - ZONE_MARGIN + TRACK_SPACE, -1)

        column = self.layout.create_cell("nmosHV", "SG13_dev", {"w": f"{COLUMN_W:g}u", "l": f"{COLUMN_L:g}u", "ng": "1"})
        for letters, places, base, up, plates in (
                (upper, upper_places, upper_base, True, ((xs[:len(SINK_ROW)], "unit", -1), (xs[len(SINK_ROW):], "da", 1))),
                (lower, lower_places, lower_base, False, ((mirrored[:len(MIRROR_ROW)], "da", -1),
                                                          (mirrored[len(MIRROR_ROW):], "unit", 1)))):
            for letter, x in zip(letters, xs if up else mirrored):
                self.top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(1, False, x + COLUMN_W, base)))
                self.activ.append((None, (x, base, x + COLUMN_W, base + COLUMN_HEIGHT)))
                # drain up (upper row) or down (lower row) to its track
                centre, _ = places[COLUMNS[letter]]
                middle = x + COLUMN_W / 2
                if up:
                    self.shape(METAL1, (middle - 0.11, base + COLUMN_HEIGHT - 0.3, middle + 0.11, centre + 0.145))
                else:
                    self.shape(METAL1, (middle - 0.11, centre - 0.145, middle + 0.11, base + 0.3))
                self.via1(middle, centre)

            # Each gate plate joins its fingers' poly, with contacts past its outer column. As
            # the PCell draws a finger, its poly stops 0.34 um short of each end of the Activ,
            # where the source and drain contacts sit, and reaches 0.18 um past its sides.
            for plate, net, side in plates:
                low, high = plate[0] - 0.18, plate[-1] + COLUMN_W + 0.18
                contact = plate[0] - PLATE_END + 0.25 if side < 0 else plate[-1] + COLUMN_W + PLATE_END - 0.25
                low, high = min(low, contact - 0.25), max(high, contact + 0.25)
                self.shape(GATPOLY, (low, base + 0.34, high, base + COLUMN_HEIGHT - 0.34))
                ys = [base + COLUMN_HEIGHT / 2 + step for step in (-1.0, 0.0, 1.0)]
                for y in ys:
                    self.shape(CONT, (contact - 0.08, y - 0.08, contact + 0.08, y + 0.08))
                centre, _ = places[net]
                if up:
                    self.shape(METAL1, (contact - 0.13, ys[0] - 0.13, contact + 0.13, centre + 0.145))
                else:
                    self.shape(METAL1, (contact - 0.13, centre - 0.145, contact + 0.13, ys[-1] + 0.13))
                self.via1(contact, centre)

        # sources: one Metal1 bar over both rows' source ends and the tie between them,
        # with a vss track on it for the lane
        self.pcell("ptap1", {"w": f"{xs[-1] + COLUMN_W - xs[0]:.3f}u", "l": "0.6u"}, xs[0], tie_top - 0.6)
        self.shape(METAL1, (xs[0], lower_base + COLUMN_HEIGHT - 0.23, xs[-1] + COLUMN_W, upper_base + 0.23))
        middle = tie_top - 0.3
        self.local_track("vss", middle, POWER_WIDTH, left, right)
        for x in xs[::8]:
            self.via1(x + COLUMN_W / 2, middle)

        for places in (upper_places, lower_places):
            for net, (centre, width) in places.items():
                self.local_track(net, centre, width, left, right)
        return end + TRACK_SPACE - ROW_SPACE

    # Via1 and Via2 on one Metal2 pad, for a Metal3 lane onto a Metal1 gate strap
    # or resistor head
    def stack(self, net, x, y):
        self.via1(x, y)
        self.shape(METAL2, (x - 0.19, y - 0.19, x + 0.19, y + 0.19))
        self.via2(x, y)
        self.stacks.setdefault(net, []).append((x, y))

    def lane(self, net, x, high, low, edge=None):
        """A Metal3 line at x with a via onto every track and stack of net between high and low."""
        ys = {round(centre, 4) for centre, start, end in self.local.get(net, []) if start <= x <= end}
        ys |= {round(centre, 4) for centre, end, _ in self.tracks.get(net, []) if x <= end}
        ys = sorted(y for y in ys if low - 1e-6 <= y <= high + 1e-6)
        ys_stacked = sorted(y for sx, y in self.stacks.get(net, [])
                            if abs(sx - x) < 1e-6 and low - 1e-6 <= y <= high + 1e-6)
        for y in ys:
            self.via2(x, y)
        ys += ys_stacked
        bottom = edge if edge is not None else min(ys) - 0.2
        self.shape(METAL3, (x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, max(ys) + 0.2))

    def extend(self, net, centre, x):
        for track in self.tracks[net]:
            if abs(track[0] - centre) < 1e-6:
                track[1] = max(track[1], x)

    def nearest(self, net, y, above):
        centres = [centre for centre, _, _ in self.tracks[net] if (centre > y) == above]
        return min(centres, key=lambda centre: abs(centre - y))

    def trim(self):
        rows_by_name = trim_rows()
        lanes = {net: LANE_START + index * TRUNK_PITCH for index, net in enumerate(LANES)}
        quad = max(box[2] for well, box in self.activ if well == "tail")
        cascode_top, replica_top, _ = self.ends[2]
        fold_top, _, fold_end = self.ends[5]

        # supply row beside the PMOS cascodes, on their vdd track
        self.local_row(rows_by_name["supply"], cascode_top, SUPPLY_LEFT, first=["vdd"], joins=["vdd"])

        # replica row below the vdd well, right of the input quad's well
        replica_left = quad + 0.7 + WELL_SPACE + 0.7
        top, _ = self.local_row(rows_by_name["replica"], replica_top, replica_left, first=["vss"])

        # sink array
        self.columns(top, quad + 0.7 + SINK_LEFT_SPACE)

        # switch row beside the NMOS cascodes, continuing their vss, foldl and foldr tracks
        switches_end, _ = self.local_row(rows_by_name["switches"], fold_top, fold_end,
                                         first=["vss", "foldl", "sum", "foldr"], joins=["vss", "foldl", "foldr"],
                                         stacked={net: None for net in TRIMS[:6]})

        # gate-drop resistor under the switches, its heads under the ga and gb lanes
        resistor_x, resistor_y = lanes["ga"] - 0.8, switches_end - 1.0 - 15.61
        self.pcell("rppd", {"w": "2u", "l": "15u"}, resistor_x, resistor_y)
        self.stack("ga", lanes["ga"], resistor_y + 15.215)
        self.stack("gb", lanes["gb"], resistor_y - 0.215)

        # lanes; vbt and enb reach over from the nearest main track of their net
        vbt = self.nearest("vbt", cascode_top, above=True)
        vbp = self.nearest("vbp", cascode_top, above=True)
        self.extend("vbt", vbt, lanes["vbt"] + 0.2)
        for net, x in lanes.items():
            self.lane(net, x, {"vbt": vbt, "vbp": vbp}.get(net, cascode_top), resistor_y - 1.0)
        enb_lane = fold_end + 0.5
        enb = self.nearest("enb", switches_end, above=False)
        self.extend("enb", enb, enb_lane + 0.2)
        self.lane("enb", enb_lane, fold_top, enb)

        # trim inputs, drawn down to the bottom edge once the trunks are in
        self.trim_lanes = {net: self.stacks[net][0] for net in TRIMS[:6]}
        self.trim_lanes["trim6"] = (max(x for x, _ in self.trim_lanes.values()) + 1.0, cascode_top)

    def trim_ports(self):
        bottom = self.top.dbbox().bottom
        for net, (x, high) in self.trim_lanes.items():
            self.lane(net, x, high, bottom, edge=bottom)
            box = (x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, bottom + 0.6)
            self.shape(METAL3_PIN, box)
            text = db.DText(net, db.DTrans(x, bottom + 0.3))
            self.top.shapes(self.layout.layer(*METAL3_TEXT)).insert(text)

    def local_labels(self):
        for net, tracks in self.local.items():
            if net in PROBED and net not in self.tracks:
                centre, left, _ = tracks[0]
                self.shape(METAL2_PIN, (left, centre - 0.1, left + 0.6, centre + 0.1))
                text = db.DText(PROBED[net], db.DTrans(left + 0.3, centre))
                self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(text)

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
            following, end = self.row(well, items, top, left)
            self.ends.append((top, following, end))
            top = following
            previous = well
        self.trim()
        self.wells()
        self.trunks(left - 1.0)
        self.local_labels()
        self.trim_ports()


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
