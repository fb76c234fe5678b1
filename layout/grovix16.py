"""Layout of grovix16: the macro grovix with a second column of eight channels on the core's right."""

import klayout.db as db

from grovix import CHANNELS, LANE_MARGIN, LANE_SPACE, METAL2, METAL3, Macro, main

METAL4 = (50, 0)
VIA3 = (49, 0)

# lanes between the core and the right column, left to right
RIGHT_LANES = [("mux", 0.3), ("vss", 1.2), ("vdd", 1.2)]

# Metal4 widths across the core
CROSSING = {"mux": 0.3, "vss": 2.0, "vdd": 2.0}
RAIL_INSET = 3.0            # power crossings below the top and above the bottom edge, clear of the pins there


class Macro16(Macro):
    def right_places(self, x):
        """Channels 8 to 15 bottom to top, mirrored left to right so that the pads face
        the right edge, and every other row upside down as in the left column."""
        prot, tgate = self.leaves["grovix_prot"][0], self.leaves["grovix_tgate"][0]
        places = []
        for index in range(CHANNELS):
            y = self.bottom + index * self.row
            code = db.DTrans.R180 if index % 2 == 1 else db.DTrans.M90
            places.append((self.flipped(prot, x + tgate.dbbox().width(), y, code), self.flipped(tgate, x, y, code)))
        return places

    @staticmethod
    def flipped(cell, x, y, code):
        turned = db.DTrans(code, 0, 0) * cell.dbbox()
        return db.DTrans(code, x - turned.left, y - turned.bottom)

    def draw(self):
        super().draw()
        prot, prot_ports = self.leaves["grovix_prot"]
        tgate, tgate_ports = self.leaves["grovix_tgate"]
        left_lanes = self.lanes

        # lanes between the core and the right column
        x = self.core_box.right + LANE_MARGIN
        self.lanes = {}
        for net, width in RIGHT_LANES:
            self.lanes[net] = (x + width / 2, width)
            x += width + LANE_SPACE
        column = x - LANE_SPACE + LANE_MARGIN
        right = column + self.column_width

        # channels, with the pads and selects at the right edge
        taps = []
        for offset, (prot_place, tgate_place) in enumerate(self.right_places(column)):
            index = CHANNELS + offset
            self.top.insert(db.DCellInstArray(prot.cell_index(), prot_place))
            self.top.insert(db.DCellInstArray(tgate.cell_index(), tgate_place))
            pad = prot_place * prot_ports["pad"]
            self.label(f"in{index}", METAL2, (pad.left, pad.bottom, pad.right, pad.top))
            sel = tgate_place * tgate_ports["sel"]
            self.shape(METAL3, (sel.left, sel.bottom, right, sel.top))
            self.label(f"sel{index}", METAL3, (right - sel.width(), sel.bottom, right, sel.top))
            ports = {net: tgate_place * box for net, box in tgate_ports.items()}
            taps += [self.tap(lane, ports[net], ports[net].left) for net, lane in (("b", "mux"), ("vdd", "vdd"), ("vss", "vss"))]
        ends = self.join(taps)

        # The core is drawn on Metal1 to Metal3 alone, so the right column reaches the
        # left lanes on Metal4 straight across it, the mux wire level with the core's inp.
        heights = {"mux": self.core_ports["inp"].center().y, "vss": RAIL_INSET, "vdd": self.height - RAIL_INSET}
        for net, y in heights.items():
            half = CROSSING[net] / 2
            (left_x, left_width), (right_x, right_width) = left_lanes[net], self.lanes[net]
            self.shape(METAL4, (left_x - left_width / 2, y - half, right_x + right_width / 2, y + half))
            for lane_x, width in (left_lanes[net], self.lanes[net]):
                self.shape(METAL3, (lane_x - width / 2, y - half, lane_x + width / 2, y + half))
                self.via_array(lane_x - width / 2, lane_x + width / 2, y - half, y + half, VIA3)
            ends[net] += [y - half, y + half]

        for net, (lane_x, width) in self.lanes.items():
            self.shape(METAL3, (lane_x - width / 2, min(ends[net]), lane_x + width / 2, max(ends[net])))


if __name__ == "__main__":
    main(Macro16, "grovix16")
