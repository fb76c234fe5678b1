"""Layout of grovix_tgate, the channel's T switch with its select logic."""

import sys

from common import (CHANNEL_Y, EDGE, HEIGHT, METAL1, METAL2, METAL3, NWELL, THICKGATEOX, TRACK_PITCH, TRACK_WIDTH,
                    TRUNK_PITCH, VDD_RAIL, VSS_RAIL, Drawing, add_stripes, drop_lone_stripes, nmos, pack, place, pmos,
                    snap, track_spans, trunk_columns)

# pad-side switch, in a column of its own at the left edge
PAD_N = nmos("14u", "0.6u", "padn", "mid a mid")
PAD_P = pmos("5u", "0.5u", "padp", "mid a mid")

# PMOS row under vdd, left to right, right of the pad PMOS's ring
P_ROW = [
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

# NMOS row over vss, left to right, right of the tie stripe
N_ROW = [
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

# zones of Metal2 tracks, top to bottom: PMOS source-drain, PMOS gates, the pad PMOS in
# its ring, NMOS gates, NMOS source-drain; the rails take the supply stripes directly
ZONES = ["p", "pg", "r", "ng", "n"]
RAILS = {"p": "vdd", "n": "vss"}

# ports leave on a track that reaches the cell edge; a keeps the lowest NMOS track
# so that it meets the protection's p at CHANNEL_Y
PORTS = {"a": ("n", "left"), "b": ("n", "right"), "sel": ("ng", "left")}
PINNED = {("n", "a"): 0}

# ring zone rows from the bottom of the pad PMOS's Activ: the gate via on its strap below, then a and mid
RING_ROWS = {"padp": -0.36, "a": 0.14, "mid": 0.64}

GATE_MARGIN = 0.35           # gate strap to the nearest gate track
TIE = 0.6                    # tie stripe and ring sides
TIE_GAP = 0.4                # tie stripe to the switch NMOS on either side
WELL = 0.62                  # NWell around its ties, and to N+ and substrate ties (NW.e1, NW.d1, NW.f1)
RING_GAP = 0.45              # ring to the pad PMOS's Activ at the sides and top, clear of its pSD
STRAP_ROOM = 0.73            # ring to the pad PMOS's Activ below, so the gate strap clears the wide ring by 0.22 um (M1.e)
VIA_ROOM = 0.33              # gate via to the ring's Metal1 above it
RAIL_TIE = 0.9               # top of the vss rail's tie
NBL_SPACE = 1.5              # nBuLay to nBuLay (NBL.b)


class Tgate(Drawing):
    def __init__(self):
        super().__init__("grovix_tgate")

        # The pad NMOS stands alone at the left edge, a substrate tie stripe between it
        # and the mux NMOS.
        self.tie_x = EDGE + PAD_N.width + TIE_GAP
        n_x = place(N_ROW, self.tie_x + TIE + TIE_GAP)
        self.n_devices = [(PAD_N, EDGE)] + list(zip(N_ROW, n_x))

        # The ring's buried layer, 0.24 um beyond its ties, keeps 1.5 um from the left edge,
        # because the protection's reaches its right edge (NBL.b in the macro). The ring
        # reaches over the mux NMOS, so that a line from a that passes over the tie stripe
        # meets the ring's bottom side before it can turn down to b.
        self.ring_x = (NBL_SPACE + 0.24, n_x[0] + N_ROW[0].width)
        self.pad_p_x = snap((sum(self.ring_x) - PAD_P.width) / 2)
        if self.pad_p_x < self.ring_x[0] + TIE + RING_GAP:
            sys.exit("grovix_tgate: the pad PMOS does not fit in its ring")

        p_x = place(P_ROW, self.ring_x[1] + WELL)
        self.p_devices = list(zip(P_ROW, p_x))
        self.width = max(x + device.width for device, x in self.n_devices + self.p_devices) + EDGE

    def connections(self):
        points = {zone: {} for zone in ZONES}
        add_stripes(points, self.p_devices, "p", "pg", RAILS["p"])
        add_stripes(points, self.n_devices, "n", "ng", RAILS["n"])
        add_stripes(points, [(PAD_P, self.pad_p_x)], "r", "r")
        return drop_lone_stripes(points)

    def trunks(self, points):
        """One Metal3 column for each net on more than one zone, inside its span if it can."""
        grid = [1.2 + index * TRUNK_PITCH for index in range(int((self.width - 1.6) / TRUNK_PITCH))]

        def order(net):
            return max(min(xs[net]) for xs in points.values() if net in xs)

        def near(net):
            return [zone for zone in ZONES if net in points[zone]]

        return trunk_columns(points, ZONES, grid, order, near)

    def draw(self):
        points = self.connections()
        trunks = self.trunks(points)
        spans = track_spans(points, trunks, PORTS, self.width)
        rows, counts = {}, {}
        for zone in ("p", "pg", "ng", "n"):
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
        n_finger = max(device.finger for device, _ in self.n_devices)

        # gate tracks under the lowest PMOS strap and over the highest NMOS strap
        p_gates = p_top - max(device.finger for device in P_ROW) - 0.49 - GATE_MARGIN
        n_gates = n_base + n_finger + 0.49 + GATE_MARGIN
        for net, row in rows["pg"].items():
            track_y[("pg", net)] = p_gates - row * TRACK_PITCH
        for net, row in rows["ng"].items():
            track_y[("ng", net)] = n_gates + row * TRACK_PITCH
        pg_low = p_gates - (counts["pg"] - 1) * TRACK_PITCH
        ng_high = n_gates + (counts["ng"] - 1) * TRACK_PITCH

        # The ring sits as low as the wells, the gate vias under it and the gate tracks
        # allow. Its own tracks run between the gate zones.
        x0, x1 = self.ring_x
        under = [track_y[("ng", device.gate)] for device, x in self.n_devices
                 if x0 - 0.5 < device.tap(x) < x1 + 0.5]
        ring_low = max(n_base + n_finger + 2 * WELL,
                       max(under) + 0.145 + VIA_ROOM,
                       ng_high + TRACK_PITCH - RING_ROWS["padp"] - STRAP_ROOM - TIE)
        pad_p_base = ring_low + TIE + STRAP_ROOM
        ring_high = pad_p_base + PAD_P.finger + RING_GAP + TIE
        for net, offset in RING_ROWS.items():
            track_y[("r", net)] = pad_p_base + offset
        lowest = min(p_top - device.finger for device in P_ROW)
        if pad_p_base + max(RING_ROWS.values()) + TRACK_PITCH > pg_low + 0.001:
            sys.exit(f"grovix_tgate: the ring's tracks meet the PMOS gate tracks by "
                     f"{pad_p_base + max(RING_ROWS.values()) + TRACK_PITCH - pg_low:.2f} um")
        if ring_high + 3 * WELL > lowest + 0.001:
            sys.exit(f"grovix_tgate: the ring's well comes {ring_high + 3 * WELL - lowest:.2f} um "
                     f"too near the PMOS row's well")

        # devices, their stripes and gates
        for zone, devices in (("p", self.p_devices), ("n", self.n_devices)):
            side = -1 if zone == "p" else 1
            for device, x in devices:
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

        # pad PMOS, its vias inside the ring
        self.mos(PAD_P, self.pad_p_x, pad_p_base, -1)
        for net, stripe in zip(PAD_P.stripes, PAD_P.stripe_xs(self.pad_p_x)):
            self.via1(stripe, track_y[("r", net)])
        self.via1(PAD_P.tap(self.pad_p_x), track_y[("r", PAD_P.gate)])

        self.tracks(track_y, spans, trunks)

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

        # substrate tie stripe from the vss rail's tie up to the ring's well
        stripe_top = ring_low - 2 * WELL
        self.pcell("ptap1", {"w": f"{TIE:.3f}u", "l": f"{stripe_top - RAIL_TIE:.3f}u"}, self.tie_x, RAIL_TIE)
        self.box(METAL1, self.tie_x, 0, self.tie_x + TIE, stripe_top)

        # pad PMOS ring in a well of its own, up to vdd on Metal1
        self.ring("n", x0, ring_low, x1, ring_high, None)
        self.box(NWELL, x0 - WELL, ring_low - WELL, x1 + WELL, ring_high + WELL)
        self.box(METAL1, x0, ring_high - TIE, x0 + 1.0, HEIGHT - VDD_RAIL)

        # PMOS row's well with the vdd tie, one oxide box over the cell
        self.rails(self.width)
        self.shape(NWELL, (0, lowest - 0.62, self.width, HEIGHT))
        self.shape(THICKGATEOX, (0, 0, self.width, HEIGHT))


def main():
    drawing = Tgate()
    drawing.draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_tgate.gds")


if __name__ == "__main__":
    main()
