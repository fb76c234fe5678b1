"""Layout of grovix_prot, the secondary protection of one input."""

import sys

from common import (CHANNEL_Y, HEIGHT, METAL1, METAL2, NWELL, THICKGATEOX, Drawing, nmos, pmos)

# The cell uses Metal1 and Metal2 only, so that a select wire can cross it on Metal3.
# Left: the NMOS group in a ring of substrate ties inside an n-well ring, the resistor
# above them. Right: the PNP with its own base and collector rings, and over it the
# PMOS devices in an n-well ring of their own.

WIDTH = 29.9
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
        # ring of substrate ties
        # The n-well ring's Metal1 closes around it, so vss reaches the rail on Metal2.
        self.ring("p", 1.7, 3.1, 12.98, 12.9, None)
        for step in range(14):
            self.via1(2.2 + 0.78 * step, 3.4)
        self.box(METAL2, 1.7, 0, 12.6, 3.5)

        # clamps, their drains down to the p bus, sources down to the ring
        ring = (3.4, False)
        bus = (4.4, True)
        self.mos(ACTIVE, 2.9, 5.0, 1)
        self.stripes(ACTIVE, 2.9, 5.0, {"vss": ring, "p": bus})
        strap = self.mos(CLAMPN, 5.96, 5.0, 1)
        self.stripes(CLAMPN, 5.96, 5.0, {"vss": ring, "p": bus})
        self.horizontal(METAL1, strap, 10.9, 12.5, 0.26)

        # sense and inverter over the clamp, their drains up to tracks
        strap = self.mos(SENSE, 6.3, 9.0, -1)
        self.vertical(METAL1, SENSE.tap(6.3), 7.8, strap, 0.22)
        self.stripes(SENSE, 6.3, 9.0, {"p": (10.7, True), "sense": (11.7, True)})
        strap = self.mos(INVN, 8.78, 9.0, -1)
        self.stripes(INVN, 8.78, 9.0, {"vss": (12.4, False), "gate": (11.2, True)})

        # the inverter's gate to the sense drain, under the row
        drain = SENSE.stripe_xs(6.3)[1]
        self.box(METAL1, drain - 0.11, strap - 0.13, INVN.tap(8.78) + 0.13, strap + 0.13)
        self.vertical(METAL1, drain, strap, 9.2, 0.22)

        # tracks over the row; the active clamp's gate reaches its track on Metal2
        tap = ACTIVE.tap(2.9)
        self.via1(tap, 10.36)
        self.vertical(METAL2, tap, 10.36, 11.2)
        self.horizontal(METAL2, 10.7, 6.2, 13.5)
        self.horizontal(METAL2, 11.2, tap - 0.2, INVN.stripe_xs(8.78)[1] + 0.25)
        self.horizontal(METAL2, 11.7, 5.25, drain + 0.25)
        self.box(THICKGATEOX, 1.43, 2.83, 13.25, 13.17)

    def guard(self):
        # With p below vss the NMOS drains on p inject electrons into the substrate. An
        # n-well ring on vdd around the whole NMOS group collects them before they reach
        # the N+ of the mirrored channel across the vss rail. Its ties sit outside the
        # thick oxide, where the well encloses them by 0.24 um rather than 0.62 um.
        self.ring("n", 0.24, 1.64, 14.44, 14.36, None)

        # vdd from the corner of the PMOS ring, on Metal1 beside the p wire
        self.box(METAL1, 13.84, 14.36, 14.44, 16.22)
        self.box(METAL1, 13.84, 15.62, 16.82, 16.22)

    def resistor(self):
        # The PCell turned a quarter, heads at x 0.7 to 1.0 (pad) and 6.76 to 7.06 (p).
        self.pcell("rppd", {"w": "3u", "l": "5.5u"}, 6.63, 15.6, rotation=1)
        for y in (16.3, 17.1, 17.9):
            self.via1(0.85, y)
            self.via1(6.91, y)
        self.box(METAL2, 0, 16.1, 1.0, 18.1)
        self.label("pad", METAL2, (0, 16.8, 0.6, 17.4))
        self.box(METAL2, 6.76, 16.1, 7.06, 18.1)

        # on Metal1 to the p wire, so that the gate wire can cross on Metal2
        self.horizontal(METAL1, 16.3, 6.76, 13.5, WIRE)
        self.via1(13.3, 16.3)

    def pnp(self):
        # Emitter p on the plate in the middle, base vdd on the ring around it, collector
        # vss on the outer ring, which meets the vss rail.
        x, y = 22.55, 7.21
        self.pcell("pnpMPA", {"w": "5u", "l": "10u", "a": "50p", "p": "30u"}, x, y)
        self.vertical(METAL2, x, CHANNEL_Y - 0.1, 11.5, 0.6)
        for step in range(9):
            self.via1(x, 3.0 + step)
        for step in range(4):
            self.via1(26.7, 8.0 + step)
        self.vertical(METAL2, 26.7, 7.8, 16.0)
        self.via1(26.7, 15.92)

    def pmos_group(self):
        # The group keeps its buried layer 1.5 um from the guard's (NBL.b), which sets the
        # cell's width.
        self.box(NWELL, 15.6, 15.0, WIDTH, HEIGHT)
        self.box(THICKGATEOX, 15.6, 15.0, WIDTH, HEIGHT)
        self.ring("n", 16.22, 15.62, 29.28, HEIGHT - 0.62, "top")

        # clamp and inverter sharing vdd, their stripes down to tracks and the ring
        ring = (16.0, False)
        invp_strap = self.mos(INVP, 17.3, 17.9, 1)
        self.stripes(INVP, 17.3, 17.9, {"gate": (17.3, True), "vdd": ring})
        strap = self.mos(CLAMPP, 18.18, 17.9, 1)
        self.stripes(CLAMPP, 18.18, 17.9, {"vdd": ring, "p": (16.75, True)})
        last = CLAMPP.stripe_xs(18.18)[-1]
        self.box(METAL1, CLAMPP.contacts(18.18)[-1], strap - 0.13, last + 0.11, strap + 0.13)
        self.vertical(METAL1, last, 19.5, strap + 0.13, 0.22)

        # weak pull-up, its gate down to the PNP collector, which is vss
        strap = self.mos(PULL, 19.5, 21.2, -1)
        self.stripes(PULL, 19.5, 21.2, {"sense": (22.8, True), "vdd": (HEIGHT - 1.0, False)})
        tap = PULL.tap(19.5)
        self.via1(tap, strap)
        self.vertical(METAL2, tap, 14.05, strap)
        self.via1(tap, 14.05)

        # inverter input up to the sense track
        tap = INVP.tap(17.3)
        self.via1(tap, invp_strap)
        self.vertical(METAL2, tap, invp_strap, 22.8)

    def wires(self):
        # p: bus under the clamps, out over the rings to a riser, which leads down to the
        # channel wire at the right edge and up to the resistor and the PMOS clamp
        self.box(METAL2, 3.78, 4.3, 13.5, 4.7)
        self.vertical(METAL2, 13.3, CHANNEL_Y - 0.1, 16.85, WIRE)
        self.box(METAL2, 13.1, CHANNEL_Y - 0.1, WIDTH - 1.0, CHANNEL_Y + 0.3)
        self.label("p", METAL2, (WIDTH - 1.0, CHANNEL_Y - 0.1, WIDTH, CHANNEL_Y + 0.1))
        self.horizontal(METAL2, 16.75, 13.1, 19.96)

        # sense and gate between the groups, over the resistor
        self.horizontal(METAL2, 22.8, 5.25, 19.9)
        self.vertical(METAL2, 5.5, 11.6, 22.9)
        self.horizontal(METAL2, 17.3, 8.7, 17.7)
        self.vertical(METAL2, 8.8, 11.1, 17.4)

    def draw(self):
        self.rails(WIDTH, ptap=(0.4, 14.58), ntap=(16.22, 29.28))
        self.nmos_group()
        self.guard()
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
