"""Layout of grovix_prot, the secondary protection of one input."""

import sys

from common import (CHANNEL_Y, HEIGHT, METAL1, METAL2, NWELL, THICKGATEOX, Drawing, nmos, pmos)

# The cell uses Metal1 and Metal2 only, so that a select wire can cross it on Metal3.
# Left: the NMOS clamps in a ring of substrate ties, the resistor above them.
# Right: the PNP with its own base and collector rings, and over it the PMOS devices
# in an n-well ring of their own.

WIDTH = 27.0
WIRE = 0.4                  # clamp current paths

# NMOS group
ACTIVE = nmos("10u", "0.6u", "gate", "vss p vss")
CLAMPN = nmos("10u", "1u", "vss", "vss p vss p vss")
SENSE = nmos("1u", "1u", "vss", "p sense")
INVN = nmos("1u", "0.6u", "sense", "vss gate")

# PMOS group
INVP = pmos("2u", "0.5u", "sense", "gate vdd")
CLAMPP = pmos("4u", "1u", "vdd", "vdd p vdd")
PULL = pmos("1u", "8u", "vss", "sense vdd")


class Prot(Drawing):
    def __init__(self):
        super().__init__("grovix_prot")

    def stripes(self, device, x, base, ends):
        """Metal1 from each stripe to the y that ends gives for its net, with a via where
        the end is a Metal2 track."""
        inner = base + device.finger / 2
        for net, stripe in zip(device.stripes, device.stripe_xs(x)):
            end, via = ends[net]
            self.vertical(METAL1, stripe, inner, end, 0.22)
            if via:
                self.via1(stripe, end)

    def nmos_group(self):
        # ring of substrate ties, its bottom side the rail's tie
        self.ring("p", 0.4, 0.3, 11.68, 10.1, "bottom")

        # clamps, their drains down to the p bus, sources down to the rail
        rail = (1.0, False)
        bus = (CHANNEL_Y, True)
        self.mos(ACTIVE, 1.6, 2.2, 1)
        self.stripes(ACTIVE, 1.6, 2.2, {"vss": rail, "p": bus})
        strap = self.mos(CLAMPN, 4.66, 2.2, 1)
        self.stripes(CLAMPN, 4.66, 2.2, {"vss": rail, "p": bus})
        self.horizontal(METAL1, strap, 9.6, 11.2, 0.26)

        # sense and inverter over the clamp, their drains up to tracks
        strap = self.mos(SENSE, 5.0, 6.2, -1)
        self.vertical(METAL1, SENSE.tap(5.0), 5.0, strap, 0.22)
        self.stripes(SENSE, 5.0, 6.2, {"p": (7.9, True), "sense": (8.9, True)})
        strap = self.mos(INVN, 7.48, 6.2, -1)
        self.stripes(INVN, 7.48, 6.2, {"vss": (9.6, False), "gate": (8.4, True)})

        # the inverter's gate to the sense drain, under the row
        drain = SENSE.stripe_xs(5.0)[1]
        self.box(METAL1, drain - 0.11, strap - 0.13, INVN.tap(7.48) + 0.13, strap + 0.13)
        self.vertical(METAL1, drain, strap, 6.4, 0.22)

        # tracks over the row; the active clamp's gate reaches its track on Metal2
        tap = ACTIVE.tap(1.6)
        self.via1(tap, 7.56)
        self.vertical(METAL2, tap, 7.56, 8.4)
        self.horizontal(METAL2, 7.9, 4.9, 12.2)
        self.horizontal(METAL2, 8.4, tap - 0.2, INVN.stripe_xs(7.48)[1] + 0.25)
        self.horizontal(METAL2, 8.9, 3.95, drain + 0.25)
        self.box(THICKGATEOX, 0, 0, 11.95, 10.37)

    def resistor(self):
        # The PCell turned a quarter, heads at x 0.7 to 1.0 (pad) and 6.76 to 7.06 (p).
        self.pcell("rppd", {"w": "3u", "l": "5.5u"}, 6.63, 11.0, rotation=1)
        for y in (11.7, 12.5, 13.3):
            self.via1(0.85, y)
            self.via1(6.91, y)
        self.box(METAL2, 0, 11.5, 1.0, 13.5)
        self.label("pad", METAL2, (0, 12.2, 0.6, 12.8))
        self.box(METAL2, 6.76, 11.5, 7.06, 13.5)

        # on Metal1 to the p wire, so that the gate wire can cross on Metal2
        self.horizontal(METAL1, 12.5, 6.76, 12.4, WIRE)
        self.via1(12.2, 12.5)

    def pnp(self):
        # Emitter p on the plate in the middle, base vdd on the ring around it, collector
        # vss on the outer ring, which meets the vss rail.
        x, y = 19.65, 7.21
        self.pcell("pnpMPA", {"w": "5u", "l": "10u", "a": "50p", "p": "30u"}, x, y)
        self.vertical(METAL2, x, CHANNEL_Y - 0.1, 11.5, 0.6)
        for step in range(9):
            self.via1(x, 3.0 + step)
        for step in range(4):
            self.via1(23.8, 8.0 + step)
        self.vertical(METAL2, 23.8, 7.8, 16.0)
        self.via1(23.8, 15.92)

    def pmos_group(self):
        self.box(NWELL, 12.7, 15.0, WIDTH, HEIGHT)
        self.box(THICKGATEOX, 12.7, 15.0, WIDTH, HEIGHT)
        self.ring("n", 13.32, 15.62, 26.38, HEIGHT - 0.62, "top")

        # clamp and inverter sharing vdd, their stripes down to tracks and the ring
        ring = (16.0, False)
        invp_strap = self.mos(INVP, 14.4, 17.9, 1)
        self.stripes(INVP, 14.4, 17.9, {"gate": (17.3, True), "vdd": ring})
        strap = self.mos(CLAMPP, 15.28, 17.9, 1)
        self.stripes(CLAMPP, 15.28, 17.9, {"vdd": ring, "p": (16.75, True)})
        last = CLAMPP.stripe_xs(15.28)[-1]
        self.box(METAL1, CLAMPP.contacts(15.28)[-1], strap - 0.13, last + 0.11, strap + 0.13)
        self.vertical(METAL1, last, 19.5, strap + 0.13, 0.22)

        # weak pull-up, its gate down to the PNP collector, which is vss
        strap = self.mos(PULL, 16.6, 21.2, -1)
        self.stripes(PULL, 16.6, 21.2, {"sense": (22.8, True), "vdd": (HEIGHT - 1.0, False)})
        tap = PULL.tap(16.6)
        self.via1(tap, strap)
        self.vertical(METAL2, tap, 14.05, strap)
        self.via1(tap, 14.05)

        # inverter input up to the sense track
        tap = INVP.tap(14.4)
        self.via1(tap, invp_strap)
        self.vertical(METAL2, tap, invp_strap, 22.8)

    def wires(self):
        # p: bus under the clamps out to the right edge, and up to the resistor and the PMOS clamp
        self.box(METAL2, 2.48, CHANNEL_Y - 0.1, WIDTH - 1.0, CHANNEL_Y + 0.3)
        self.label("p", METAL2, (WIDTH - 1.0, CHANNEL_Y - 0.1, WIDTH, CHANNEL_Y + 0.1))
        self.vertical(METAL2, 12.2, CHANNEL_Y - 0.1, 16.85, WIRE)
        self.horizontal(METAL2, 16.75, 12.0, 17.06)

        # sense and gate between the groups, over the resistor
        self.horizontal(METAL2, 22.8, 3.95, 17.0)
        self.vertical(METAL2, 4.2, 8.8, 22.9)
        self.horizontal(METAL2, 17.3, 7.4, 14.8)
        self.vertical(METAL2, 7.5, 8.3, 17.4)

    def draw(self):
        self.rails(WIDTH, ptap=(0.4, 11.68), ntap=(13.32, 26.38))
        self.nmos_group()
        self.resistor()
        self.pnp()
        self.pmos_group()
        self.wires()


def main():
    drawing = Prot()
    drawing.draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_prot.gds")


if __name__ == "__main__":
    main()
