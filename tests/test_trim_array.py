"""The trim's sink array as the layout script draws it, against the trim's schematic."""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import grovix_core  # noqa: E402
from grovix_core import COLUMNS, MIRROR_ROW, SINK_ROW, Drawing, Strip  # noqa: E402


def schematic_fingers():
    """Fingers of each NMOS in grovix_trim that is 16 um long, by drain and gate net."""
    fingers = Counter()
    for line in (ROOT / "spice" / "grovix_trim.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].startswith("XM") or "l=16u" not in words:
            continue
        ng = next((int(word[3:]) for word in words if word.startswith("ng=")), 1)
        fingers[(words[1], words[2])] += ng
    return fingers


def rows():
    upper = SINK_ROW + MIRROR_ROW
    return upper, upper[::-1].replace("F", "x")


def test_every_finger_of_the_schematic_is_drawn():
    drawn = Counter()
    upper, lower = rows()
    # the sink plate, on unit, holds the upper row's first len(SINK_ROW) columns and the
    # lower row's last ones; the rest stand on the mirror plate, on da
    for index, letter in enumerate(upper):
        drawn[(COLUMNS[letter], "unit" if index < len(SINK_ROW) else "da")] += 1
    for index, letter in enumerate(lower):
        drawn[(COLUMNS[letter], "unit" if index >= len(MIRROR_ROW) else "da")] += 1
    assert drawn == schematic_fingers()


def test_the_rows_are_point_symmetric():
    upper, lower = rows()
    # every letter but the least significant finger and its dummy sits at the
    # point-mirrored place of the same letter
    for index, letter in enumerate(upper):
        mirrored = lower[len(lower) - 1 - index]
        assert mirrored == letter or (letter, mirrored) == ("F", "x")
    assert upper.count("F") == 1 and lower.count("F") == 0


def test_each_bit_is_centred():
    upper, lower = rows()
    middle = (len(upper) - 1) / 2
    for letter in "ABCDEU":
        places = [index for index, found in enumerate(upper) if found == letter]
        places += [index for index, found in enumerate(lower) if found == letter]
        assert sum(places) / len(places) == middle, letter


def test_a_net_twice_in_a_strip_gets_one_track():
    # a strip with n5 on two stripes takes no more height than one with n5 on one
    ends = []
    for stripes in ("vss n5 vss n5 vss", "vss n5 vss vss vss"):
        drawing = Drawing()
        strip = Strip("n", 1.0, "4u", stripes, "unit unit unit unit")
        ends.append(drawing.local_row([strip], 0.0, 0.0, first=["vss"], stacked={"unit": 0.5})[0])
        assert [len(drawing.local[net]) for net in ("vss", "n5")] == [1, 1]
    assert ends[0] == ends[1]
