"""Layout of grovix_tgate, the channel's T switch with its select logic."""

import sys

from common import (CHANNEL_Y, EDGE, HEIGHT, METAL1, METAL2, METAL3, NWELL, THICKGATEOX, TRACK_PITCH, TRACK_WIDTH,
                    TRUNK_PITCH, TRUNK_WIDTH, VDD_RAIL, VSS_RAIL, Drawing, nmos, place, pmos)

# PMOS row under vdd, left to right
P_ROW = [
    pmos("5u", "0.5u", "padp", "mid a mid"),
    pmos("5u", "0.5u", "muxp", "mid b mid"),
    pmos("1u", "1.5u", "sel", "vdd shuntp1"),
    pmos("1u", "1.5u", "padn", "shuntp1 shuntp2"),
    pmos("1u", "1.5u", "muxn", "shuntp2 shunt"),
    pmos("2u", "0.5u", "sel", "selb vdd"),
    pmos("2u", "0.5u", "selb", "vdd onp"),
    pmos("2u", "0.5u", "shunt", "onp on"),
    pmos("2u", "0.5u", "on", "padp vdd"),
    pmos("2u", "0.5u", "muxp", "vdd muxn"),
    pmos("2u", "0.5u", "on", "vdd muxp"),
    pmos("2u", "0.5u", "padn", "muxp vdd"),
    pmos("2u", "0.5u", "padp", "vdd padn"),
]

# NMOS row over vss, left to right
N_ROW = [
    nmos("14u", "0.6u", "padn", "mid a mid"),
    nmos("14u", "0.6u", "muxn", "mid b mid"),
    nmos("20u", "0.6u", "shunt", "vss mid vss mid vss"),
    nmos("1u", "0.6u", "sel", "selb vss"),
    nmos("1u", "0.6u", "sel", "vss shunt"),
    nmos("1u", "0.6u", "padn", "shunt vss"),
    nmos("1u", "0.6u", "muxn", "vss shunt"),
    nmos("1u", "0.6u", "padp", "padn vss"),
    nmos("1u", "0.6u", "on", "vss padp"),
    nmos("1u", "0.6u", "muxp", "muxn vss"),
    nmos("2u", "0.6u", "on", "muxp muxpn"),
    nmos("2u", "0.6u", "padn", "muxpn vss"),
    nmos("2u", "0.6u", "selb", "vss on"),
    nmos("2u", "0.6u", "shunt", "on vss"),
]

# zones of Metal2 tracks, top to bottom: PMOS source-drain, PMOS gates, NMOS gates,
# NMOS source-drain; the rails take the supply stripes directly
ZONES = ["p", "pg", "ng", "n"]
RAILS = {"p": "vdd", "n": "vss"}

# ports leave on a track that reaches the cell edge; a keeps the lowest NMOS track
# so that it meets the protection's p at CHANNEL_Y
PORTS = {"a": ("n", "left"), "b": ("n", "right"), "sel": ("ng", "left")}
PINNED = {("n", "a"): 0}

GATE_MARGIN = 0.35           # gate strap to the nearest gate track


def pack(spans, pinned):
    """Rows for (net, low, high) spans, first fit from the left edge; pinned ones first."""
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


class Tgate(Drawing):
    def __init__(self):
        super().__init__("grovix_tgate")
        self.p_x = place(P_ROW, EDGE)
        self.n_x = place(N_ROW, EDGE)
        self.width = max(x + device.width for x, device in zip(self.p_x + self.n_x, P_ROW + N_ROW)) + EDGE

    def connections(self):
        points = {zone: {} for zone in ZONES}
        for zone, row, places in (("p", P_ROW, self.p_x), ("n", N_ROW, self.n_x)):
            for device, x in zip(row, places):
                for net, stripe in zip(device.stripes, device.stripe_xs(x)):
                    if net != RAILS[zone]:
                        points[zone].setdefault(net, set()).add(round(stripe, 3))
                points[zone + "g"].setdefault(device.gate, set()).add(round(device.tap(x), 3))

        # a node that only joins neighbours through their shared stripe needs no track
        for zone in ZONES:
            for net in list(points[zone]):
                if len(points[zone][net]) == 1 and sum(net in points[other] for other in ZONES) == 1:
                    del points[zone][net]
        return points

    def trunks(self, points):
        """One Metal3 column for each net on more than one zone, inside its span if it can."""
        columns = {}
        nets = sorted({net for zone in ZONES for net in points[zone]
                       if sum(net in points[other] for other in ZONES) > 1})
        grid = [1.2 + index * TRUNK_PITCH for index in range(int((self.width - 1.6) / TRUNK_PITCH))]
        for net in sorted(nets, key=lambda net: max(min(xs[net]) for xs in points.values() if net in xs)):
            zones = [index for index, zone in enumerate(ZONES) if net in points[zone]]
            low = max(min(points[ZONES[index]][net]) for index in zones)
            high = min(max(points[ZONES[index]][net]) for index in zones)
            centre = (low + high) / 2

            def free(x):
                return all(abs(x - other) > TRUNK_PITCH - 0.01 or reach[1] < zones[0] or reach[0] > zones[-1]
                           for other, reach in columns.values())

            x = min((x for x in grid if free(x)), key=lambda x: abs(x - centre))
            columns[net] = (x, (zones[0], zones[-1]))
        return {net: x for net, (x, _) in columns.items()}

    def spans(self, points, trunks):
        spans = {zone: {} for zone in ZONES}
        for zone in ZONES:
            for net, xs in points[zone].items():
                xs = list(xs) + ([trunks[net]] if net in trunks else [])
                low, high = min(xs) - 0.25, max(xs) + 0.25
                if high - low < 0.8:
                    low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
                if PORTS.get(net, (None,))[0] == zone:
                    low, high = (0.0, high) if PORTS[net][1] == "left" else (low, self.width)
                spans[zone][net] = (low, high)
        return spans

    def draw(self):
        points = self.connections()
        trunks = self.trunks(points)
        spans = self.spans(points, trunks)
        rows, counts = {}, {}
        for zone in ZONES:
            pinned = {net: row for (where, net), row in PINNED.items() if where == zone}
            rows[zone], counts[zone] = pack(spans[zone], pinned)

        # rows of tracks: the PMOS zone hangs from vdd, the NMOS zone stands on vss
        track_y = {}
        for net, row in rows["p"].items():
            track_y[("p", net)] = HEIGHT - VDD_RAIL - 0.3 - TRACK_WIDTH / 2 - row * TRACK_PITCH
        for net, row in rows["n"].items():
            track_y[("n", net)] = CHANNEL_Y + row * TRACK_PITCH
        p_top = HEIGHT - VDD_RAIL - 0.3 - (counts["p"] - 1) * TRACK_PITCH - 0.7
        n_base = CHANNEL_Y + (counts["n"] - 1) * TRACK_PITCH + 0.6

        # gate tracks under the lowest PMOS strap and over the highest NMOS strap
        p_gates = p_top - max(device.finger for device in P_ROW) - 0.49 - GATE_MARGIN
        n_gates = n_base + max(device.finger for device in N_ROW) + 0.49 + GATE_MARGIN
        for net, row in rows["pg"].items():
            track_y[("pg", net)] = p_gates - row * TRACK_PITCH
        for net, row in rows["ng"].items():
            track_y[("ng", net)] = n_gates + row * TRACK_PITCH
        spare = (p_gates - (counts["pg"] - 1) * TRACK_PITCH) - (n_gates + (counts["ng"] - 1) * TRACK_PITCH)
        if spare < TRACK_PITCH:
            sys.exit(f"grovix_tgate: {TRACK_PITCH - spare:.2f} um short of height")

        # devices, their stripes and gates
        for zone, row, places in (("p", P_ROW, self.p_x), ("n", N_ROW, self.n_x)):
            side = -1 if zone == "p" else 1
            for device, x in zip(row, places):
                base = p_top - device.finger if zone == "p" else n_base
                strap = self.mos(device, x, base, side)
                inner = base + device.finger - 0.3 if zone == "p" else base + 0.3
                for net, stripe in zip(device.stripes, device.stripe_xs(x)):
                    if net == RAILS[zone]:
                        end = HEIGHT - VDD_RAIL if zone == "p" else VSS_RAIL
                    elif (zone, net) in track_y:
                        end = track_y[(zone, net)]
                        self.via1(stripe, end)
                    else:
                        continue
                    self.shape(METAL1, (stripe - 0.11, min(inner, end), stripe + 0.11, max(inner, end)))
                tap, end = device.tap(x), track_y[(zone + "g", device.gate)]
                self.shape(METAL1, (tap - 0.11, min(strap, end), tap + 0.11, max(strap, end)))
                self.via1(tap, end)

        # tracks and trunks
        for (zone, net), y in track_y.items():
            low, high = spans[zone][net]
            self.shape(METAL2, (low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2))
        for net, x in trunks.items():
            ys = [y for (zone, other), y in track_y.items() if other == net]
            for y in ys:
                self.via2(x, y)
            self.shape(METAL3, (x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, max(ys) + 0.2))

        # ports
        for net, (zone, end) in PORTS.items():
            y = track_y[(zone, net)]
            if net == "sel":
                # on Metal3 at the edge too, for a select wire that crosses the protection
                self.via2(0.3, y)
                self.label(net, METAL3, (0, y - 0.15, 0.6, y + 0.15))
            else:
                x = 0 if end == "left" else self.width - 0.6
                self.label(net, METAL2, (x, y - TRACK_WIDTH / 2, x + 0.6, y + TRACK_WIDTH / 2))

        # PMOS well with the vdd tie, one oxide box over the cell
        self.rails(self.width)
        lowest = min(p_top - device.finger for device in P_ROW)
        self.shape(NWELL, (0, lowest - 0.62, self.width, HEIGHT))
        self.shape(THICKGATEOX, (0, 0, self.width, HEIGHT))


def main():
    drawing = Tgate()
    drawing.draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_tgate.gds")


if __name__ == "__main__":
    main()
