"""Layout of grovix_bypass, the switch from the mux node to out with its gate drivers and the core's enable gate."""

import sys

from common import (EDGE, METAL1, METAL2, NWELL, THICKGATEOX, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH, UNIT_GAP,
                    VDD_RAIL, VSS_RAIL, Drawing, add_stripes, drop_lone_stripes, nmos, pack, place, pmos, track_spans,
                    trunk_columns)

# columns left to right, each an NMOS group over vss and a PMOS group under vdd: byp
# inverter, buffer inverter, switch, NAND, en_core inverter
COLUMNS = [
    ([nmos("1u", "0.6u", "byp", "bypb vss")],
     [pmos("2u", "0.5u", "byp", "bypb vdd")]),
    ([nmos("1u", "0.6u", "bypb", "vss bypn")],
     [pmos("2u", "0.5u", "bypb", "vdd bypn")]),
    ([nmos("10u", "0.6u", "bypn", "out mux out mux out mux out mux out")],
     [pmos("24u", "0.5u", "bypb", "out mux out mux out mux out mux out mux out mux out")]),
    ([nmos("2u", "0.6u", "bypb", "vss gaten"), nmos("2u", "0.6u", "en", "gaten gate")],
     [pmos("2u", "0.5u", "bypb", "vdd gate"), pmos("2u", "0.5u", "en", "gate vdd")]),
    ([nmos("1u", "0.6u", "gate", "vss en_core")],
     [pmos("2u", "0.5u", "gate", "vdd en_core")]),
]
N_ROW = [device for column, _ in COLUMNS for device in column]
P_ROW = [device for _, column in COLUMNS for device in column]

# zones of Metal2 tracks, bottom to top: NMOS source-drain, gates, PMOS source-drain;
# the rails take the supply stripes directly
ZONES = ["n", "g", "p"]
RAILS = {"n": "vss", "p": "vdd"}

# ports leave on a track of their zone that runs out to the cell edge
PORTS = {"byp": ("g", "left"), "mux": ("n", "right"), "out": ("p", "right"),
         "en": ("g", "right"), "en_core": ("n", "right")}

GATE_MARGIN = 0.35           # gate strap to the nearest gate track
WELL = 0.62                  # NWell beyond the PMOS Activ inside the oxide (NW.e1)
MAX_HEIGHT = 15.0


class Bypass(Drawing):
    def __init__(self):
        super().__init__("grovix_bypass")
        self.n_devices, self.p_devices = [], []
        x = EDGE
        for n_column, p_column in COLUMNS:
            self.n_devices += zip(n_column, place(n_column, x))
            self.p_devices += zip(p_column, place(p_column, x))
            x = max(left + device.width for device, left in self.n_devices + self.p_devices) + UNIT_GAP
        self.width = x - UNIT_GAP + EDGE

    def connections(self):
        points = {zone: {} for zone in ZONES}
        add_stripes(points, self.n_devices, "n", "g", RAILS["n"])
        add_stripes(points, self.p_devices, "p", "g", RAILS["p"])
        return drop_lone_stripes(points)

    def trunks(self, points):
        """One Metal3 column for each net on more than one zone. The gate zone has room,
        so a drain's column stands by the drains."""
        grid = [1.0 + index * TRUNK_PITCH for index in range(int((self.width - 2.0) / TRUNK_PITCH))]

        def order(net):
            return min(min(xs[net]) for xs in points.values() if net in xs)

        def near(net):
            return ([zone for zone in ("n", "p") if net in points[zone]]
                    or [zone for zone in ZONES if net in points[zone]])

        return trunk_columns(points, ZONES, grid, order, near)

    def draw(self):
        points = self.connections()
        trunks = self.trunks(points)
        spans = track_spans(points, trunks, PORTS, self.width)
        rows, counts = {}, {}
        for zone in ZONES:
            rows[zone], counts[zone] = pack(spans[zone])

        # the zones stacked from the vss rail up
        n_finger = max(device.finger for device in N_ROW)
        p_finger = max(device.finger for device in P_ROW)
        first = {"n": VSS_RAIL + 0.3 + TRACK_WIDTH / 2}
        n_base = first["n"] + (counts["n"] - 1) * TRACK_PITCH + 0.6
        first["g"] = n_base + n_finger + 0.49 + GATE_MARGIN
        p_top = first["g"] + (counts["g"] - 1) * TRACK_PITCH + GATE_MARGIN + 0.49 + p_finger
        first["p"] = p_top + 0.6
        self.height = first["p"] + (counts["p"] - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.3 + VDD_RAIL
        if self.height > MAX_HEIGHT:
            sys.exit(f"grovix_bypass: {self.height:.2f} um tall, over {MAX_HEIGHT} um")
        track_y = {(zone, net): first[zone] + row * TRACK_PITCH for zone in ZONES for net, row in rows[zone].items()}

        # devices, their stripes and gates
        taps = []
        for zone, devices in (("n", self.n_devices), ("p", self.p_devices)):
            side = 1 if zone == "n" else -1
            for device, x in devices:
                base = n_base if zone == "n" else p_top - device.finger
                strap = self.mos(device, x, base, side)
                inner = base + 0.3 if zone == "n" else base + device.finger - 0.3
                for net, stripe in zip(device.stripes, device.stripe_xs(x)):
                    if net == RAILS[zone]:
                        end = VSS_RAIL if zone == "n" else self.height - VDD_RAIL
                    elif (zone, net) in track_y:
                        end = track_y[(zone, net)]
                        self.via1(stripe, end)
                    else:
                        continue
                    self.box(METAL1, stripe - 0.11, inner, stripe + 0.11, end)
                tap, end = device.tap(x), track_y[("g", device.gate)]
                self.box(METAL1, tap - 0.11, strap, tap + 0.11, end)
                taps.append((zone, device.gate, tap, strap, end))

        # An NMOS and a PMOS gate of the same net, nearly in line, share one via, so
        # that their cuts don't overlap. Gates of two nets must not meet on Metal1.
        for index, (zone, net, tap, strap, end) in enumerate(taps):
            for other, other_net, other_tap, _, other_end in taps[:index]:
                if abs(tap - other_tap) < 0.45 and net != other_net and other != zone:
                    low, high = sorted((end, other_end))
                    if (zone == "n") == (end > other_end) or high - low < 0.47:
                        sys.exit(f"grovix_bypass: the gates of {net} and {other_net} meet at x {tap:.2f}")
            if not any(abs(tap - other_tap) < 0.3 and end == other_end for _, _, other_tap, _, other_end in taps[:index]):
                self.via1(tap, end)

        self.tracks(track_y, spans, trunks)

        for net, (zone, end) in PORTS.items():
            y = track_y[(zone, net)]
            x = 0 if end == "left" else self.width - 0.6
            self.label(net, METAL2, (x, y - TRACK_WIDTH / 2, x + 0.6, y + TRACK_WIDTH / 2))

        self.rails(self.width, height=self.height)
        lowest = min(p_top - device.finger for device in P_ROW)
        self.shape(NWELL, (0, lowest - WELL, self.width, self.height))
        self.shape(THICKGATEOX, (0, 0, self.width, self.height))


def main():
    drawing = Bypass()
    drawing.draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_bypass.gds")


if __name__ == "__main__":
    main()
