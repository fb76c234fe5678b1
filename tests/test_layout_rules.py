import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

BENCH = Path(__file__).parent.parent / "bench" / "layout_rules.py"
TOP = "grovix_core"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def tie(*box):
    return [(ACTIV, box), (PSD, box)]


def nplus(*box):
    return [(ACTIV, box)]


# a tie beside a small N+ area, and a lone wide line, so each test varies one rule
TIE_STRIP = tie(-1, 0, 0, 40)
SMALL_NPLUS = nplus(2, 0, 3, 1)
LONE_WIDE = [(METAL1, (0, -20, 2, -10))]


def write_gds(path, shapes, top=TOP):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60, env=environment)


def figures(tmp_path, shapes):
    done = run(write_gds(tmp_path / "cell.gds", shapes), TOP)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == {"lu_b_um", "wide_space_margin_um", "wide_lines"}
    return values


# Substrate tie distance

def test_far_edge_of_nplus(tmp_path):
    values = figures(tmp_path, TIE_STRIP + nplus(15, 15, 25, 25) + LONE_WIDE)

    # the near edge would give 15, half or double the distance 12.5 or 50
    assert values["lu_b_um"] == pytest.approx(25, abs=0.011)
    assert values["lu_b_um"] > 20


def test_distance_is_euclidean(tmp_path):
    # the far corner sits 12 um and 16 um from the tie's corner
    values = figures(tmp_path, tie(0, 0, 1, 1) + nplus(5, 5, 13, 17) + LONE_WIDE)

    assert values["lu_b_um"] == pytest.approx(20, abs=0.011)


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_areas(tmp_path, reverse):
    areas = [nplus(8, 5, 10, 10), nplus(16, 20, 18, 25)]
    if reverse:
        areas = [nplus(8, 20, 10, 25), nplus(16, 5, 18, 10)][::-1]

    values = figures(tmp_path, TIE_STRIP + areas[0] + areas[1] + LONE_WIDE)

    assert values["lu_b_um"] == pytest.approx(18, abs=0.011)


def test_nplus_in_a_placed_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    device = layout.create_cell("device")
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 2))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(20, 10))))
    for layer, box in TIE_STRIP + LONE_WIDE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "cell.gds"))

    done = run(tmp_path / "cell.gds", TOP)

    assert done.returncode == 0, done.stderr
    assert "lu_b_um = 22.00" in done.stdout


def test_wells_and_implant(tmp_path):
    # N+ in a well is no latch-up site, and P+ in a well is no substrate tie
    well_nplus = nplus(60, 0, 62, 2) + [(NWELL, (58, -2, 64, 4))]
    well_pplus = tie(24, 30, 26, 32) + [(NWELL, (22, 28, 28, 34))]

    values = figures(tmp_path, TIE_STRIP + nplus(15, 15, 25, 25) + well_nplus + well_pplus + LONE_WIDE)

    assert values["lu_b_um"] == pytest.approx(25, abs=0.011)


# Space beside a wide line

@pytest.mark.parametrize("gap, margin", [(0.20, -0.02), (0.25, 0.03)])
def test_wide_metal1(tmp_path, gap, margin):
    neighbour = (METAL1, (0, 1 + gap, 10, 1.2 + gap))

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 1)), neighbour])

    assert values["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert values["wide_lines"] == 1


def test_narrow_line_and_short_run(tmp_path):
    # 0.3 um is not wider than 0.3 um, and a 1 um run is not above 1 um
    narrow = [(METAL1, (0, 0, 10, 0.3)), (METAL1, (0, 0.5, 10, 0.8))]
    wide = [(METAL1, (0, 10, 10, 11)), (METAL1, (0, 11.25, 10, 11.45))]
    stub = [(METAL1, (4, 9.6, 5, 9.8))]

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + narrow + wide + stub)

    assert values["wide_space_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert values["wide_lines"] == 1


def test_two_wide_lines(tmp_path):
    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1.2, 10, 2.2))])

    assert values["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert values["wide_lines"] == 2


def test_run_across_a_jog(tmp_path):
    # a via's enclosure steps the neighbour's edge down, so no edge alone is 1 um long
    neighbour = [(METAL1, (0, 1.21, 0.9, 1.47)), (METAL1, (0.9, 1.195, 1.12, 1.485)), (METAL1, (1.12, 1.21, 1.14, 1.47))]

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 1))] + neighbour)

    assert values["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)


def test_run_held_apart_by_a_step(tmp_path):
    # 0.2 um over two stretches of 0.6 um, with the edge 0.5 um away between them
    neighbour = [(METAL1, (0, 1.2, 0.6, 1.8)), (METAL1, (0.6, 1.5, 0.7, 1.8)), (METAL1, (0.7, 1.2, 1.3, 1.8))]

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 1))] + neighbour)

    assert values["wide_space_margin_um"] == pytest.approx(0.28, abs=1e-6)


def test_two_neighbours_make_no_run(tmp_path):
    # each 0.9 um long and 0.2 um away, 0.18 um apart from each other
    neighbours = [(METAL1, (0, 1.2, 0.9, 1.4)), (METAL1, (1.08, 1.2, 1.98, 1.4))]

    done = run(write_gds(tmp_path / "cell.gds", TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 1))] + neighbours),
               TOP)

    assert done.returncode == 0, done.stderr
    assert "wide_space_margin_um = 2.000" in done.stdout
    assert "lower bound" in done.stderr


@pytest.mark.parametrize("run_length, margin", [(12, -0.10), (5, 0.26)])
def test_very_wide_metal2(tmp_path, run_length, margin):
    shapes = [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.5, run_length, 12.7))]

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + shapes)

    assert values["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_wide_topmetal2(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 12.9, 60))]

    values = figures(tmp_path, TIE_STRIP + SMALL_NPLUS + shapes)

    assert values["wide_space_margin_um"] == pytest.approx(-0.10, abs=1e-6)


# Inputs that must fail

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def truncated(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", TIE_STRIP + SMALL_NPLUS + LONE_WIDE).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("case, message", [
    (lambda folder: folder / "missing.gds", "cannot read"),
    (garbled, "cannot read"),
    (truncated, "cannot read"),
    (lambda folder: write_gds(folder / "other.gds", TIE_STRIP + SMALL_NPLUS + LONE_WIDE, top="other"),
     "no cell grovix_core"),
    (lambda folder: write_gds(folder / "bare.gds", TIE_STRIP + LONE_WIDE), "no N+ area"),
    (lambda folder: write_gds(folder / "untied.gds", SMALL_NPLUS + LONE_WIDE), "no substrate tie"),
    (lambda folder: write_gds(folder / "narrow.gds", TIE_STRIP + SMALL_NPLUS + [(METAL1, (0, 0, 10, 0.3))]),
     "no wide line"),
])
def test_bad_input_fails(tmp_path, case, message):
    done = run(case(tmp_path), TOP)

    assert done.returncode != 0
    assert "=" not in done.stdout
    assert message in done.stderr


# The netlist of the same cell

def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for (layer, datatype), box in TIE_STRIP + SMALL_NPLUS + LONE_WIDE:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for index, label in enumerate(labels):
        cell.shapes(layout.layer(10, 25)).insert(db.DText(label, db.DTrans(index, -15)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("subckt, labels, message", [
    (".subckt grovix_core a b\n.ends\n", ["a", "b"], None),
    (".subckt other a b\n.ends\n", ["a", "b"], "does not define grovix_core"),
    (".subckt grovix_core a b\n.ends\n", ["a"], "without a label in the GDS: b"),
])
def test_netlist_names_the_same_cell(tmp_path, subckt, labels, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(subckt)

    done = run(labelled_gds(tmp_path / "cell.gds", labels), TOP, "--netlist", netlist)

    if message is None:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 1 and "=" not in done.stdout
        assert message in done.stderr
