import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

BENCH = Path(__file__).parent.parent / "bench" / "guards.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)


def write_gds(path, shapes, labels, top):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def contact(x, y, net):
    """A contact with its Metal1 pad and a label naming its net."""
    return [(CONT, (x, y, x + 0.16, y + 0.16)), (METAL1, (x - 0.1, y - 0.1, x + 0.26, y + 0.26))], [(net, x + 0.08, y + 0.08)]


def run(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60, env=environment)


def figures(tmp_path, guard, shapes, labels, top):
    done = run(guard, write_gds(tmp_path / "cell.gds", shapes, labels, top), top)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


# Ring around the clamps

def clamp_group(ring_net="vdd", gap=False, tie=True):
    """An NMOS in a substrate-tie ring, inside an n-well ring 10 um across with an n-tie along it."""
    shapes = [(ACTIV, (3, 3, 7, 7)), (GATPOLY, (4.8, 2.5, 5.2, 7.5))]
    shapes += [(layer, box) for box in ((1.5, 1.5, 8.5, 2), (1.5, 8, 8.5, 8.5), (1.5, 2, 2, 8), (8, 2, 8.5, 8))
               for layer in (ACTIV, PSD)]
    sides = [(-2, -2, 12, 0.5), (-2, 9.5, 12, 12), (-2, 0.5, 0.5, 9.5), (9.5, 0.5, 12, 9.5 if not gap else 4)]
    if gap:
        sides.append((9.5, 5, 12, 9.5))
    shapes += [(NWELL, box) for box in sides]
    labels = []
    if tie:
        shapes.append((ACTIV, (-1.3, -1.3, 11.3, -0.3)))
        pads, labels = contact(5, -0.9, ring_net)
        shapes += pads
    return shapes, labels


def test_closed_ring(tmp_path):
    values = figures(tmp_path, "ring", *clamp_group(), "grovix_prot")

    assert values == {"nmos_areas": 1, "nmos_outside_ring": 0}


def test_ring_with_a_gap(tmp_path):
    values = figures(tmp_path, "ring", *clamp_group(gap=True), "grovix_prot")

    assert values == {"nmos_areas": 1, "nmos_outside_ring": 1}


@pytest.mark.parametrize("change", ["tie on vss", "no tie"])
def test_ring_must_be_tied_to_vdd(tmp_path, change):
    shapes, labels = clamp_group(ring_net="vss", tie=change != "no tie")
    pads, names = contact(20, 20, "vdd")
    shapes += pads
    labels += names

    values = figures(tmp_path, "ring", shapes, labels, "grovix_prot")

    assert values["nmos_outside_ring"] == 1


# Tie between pad side and mux node

def switch(x, left, right):
    """A one-finger NMOS 2 um wide and 5 um tall, its stripes on the nets left and right."""
    shapes = [(ACTIV, (x, 0, x + 2, 5)), (GATPOLY, (x + 0.8, -0.5, x + 1.2, 5.5))]
    labels = []
    for stripe, net in ((x + 0.2, left), (x + 1.64, right)):
        pads, names = contact(stripe, 2.4, net)
        shapes += pads
        labels += names
    return shapes, labels


def t_switch(tie):
    """Pad-side and mux-side NMOS 1.2 um apart, with a substrate-tie stripe between them
    from y0 to y1, or none."""
    pad_shapes, pad_labels = switch(0, "a", "mid")
    mux_shapes, mux_labels = switch(3.2, "mid", "b")
    shapes = pad_shapes + mux_shapes
    if tie:
        shapes += [(layer, (2.4, tie[0], 2.8, tie[1])) for layer in (ACTIV, PSD)]
    return shapes, pad_labels + mux_labels


def test_t_switch_with_the_tie(tmp_path):
    values = figures(tmp_path, "tie", *t_switch((-1, 6)), "grovix_tgate")

    assert values["pad_mux_pairs"] == 1
    assert values["unguarded_pairs"] == 0
    # a ends at x 0.8 um, b starts at 4.4 um
    assert values["pad_mux_space_um"] == pytest.approx(3.6, abs=0.001)


def test_t_switch_without_the_tie(tmp_path):
    values = figures(tmp_path, "tie", *t_switch(None), "grovix_tgate")

    assert values["unguarded_pairs"] == 1


def test_short_tie_leaves_a_diagonal_open(tmp_path):
    # the stripe covers the facing edges, but a line from the top of a to the
    # bottom of b passes beside it
    values = figures(tmp_path, "tie", *t_switch((1, 4)), "grovix_tgate")

    assert values["unguarded_pairs"] == 1


@pytest.mark.parametrize("missing", ["a", "b"])
def test_refuses_a_cell_without_the_net(tmp_path, missing):
    shapes, labels = t_switch((-1, 6))
    labels = [(name, x, y) for name, x, y in labels if name != missing]

    done = run("tie", write_gds(tmp_path / "cell.gds", shapes, labels, "grovix_tgate"), "grovix_tgate")

    assert done.returncode != 0
    assert done.stdout == ""
    assert f"no net labelled {missing}" in done.stderr


def test_refuses_a_cell_without_nmos(tmp_path):
    done = run("ring", write_gds(tmp_path / "cell.gds", [(METAL1, (0, 0, 1, 1))], [], "grovix_prot"), "grovix_prot")

    assert done.returncode != 0
    assert done.stdout == ""
