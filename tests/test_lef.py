import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

CHECK = ROOT / "bench" / "lef_pins.py"
PORTS = ["in0", "sel0", "en", "ibias", "out", "vdd", "vss"]
KINDS = {"inputs": "in* sel* en ibias", "outputs": "out", "analog": "in* ibias out", "power": "vdd", "ground": "vss"}
WANTED = {"in0": ("INPUT", "ANALOG"), "sel0": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL"),
          "ibias": ("INPUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"), "vdd": ("INOUT", "POWER"),
          "vss": ("INOUT", "GROUND")}


def block(path):
    """A block with one labelled Metal2 pin for each port."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for index, port in enumerate(PORTS):
        box = db.DBox(0, index * 2, 1, index * 2 + 1)
        top.shapes(layout.layer(10, 0)).insert(box)
        top.shapes(layout.layer(10, 2)).insert(box)
        top.shapes(layout.layer(10, 25)).insert(db.DText(port, db.DTrans(0.5, index * 2 + 0.5)))
    layout.write(str(path))
    return path


def write_lef(tmp_path, kinds=KINDS):
    arguments = [str(block(tmp_path / "block.gds")), str(tmp_path / "block.lef"), "--ports", " ".join(PORTS)]
    for name, patterns in kinds.items():
        arguments += [f"--{name}", patterns]
    assert lef.main(arguments) == 0
    return tmp_path / "block.lef"


def check(path, kinds=KINDS):
    netlist = path.parent / "block.spice"
    netlist.write_text(".subckt block in0 sel0 en\n+ ibias out vdd vss\n.ends block\n")
    arguments = [sys.executable, str(CHECK), str(path), "block", "--netlist", str(netlist)]
    for name, patterns in kinds.items():
        arguments += [f"--{name}", patterns]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


# Writer

def test_directions_and_uses(tmp_path):
    text = write_lef(tmp_path).read_text()

    for port, (direction, use) in WANTED.items():
        assert f"  PIN {port}\n    DIRECTION {direction} ;\n    USE {use} ;\n" in text


@pytest.mark.parametrize("inputs, outputs", [("in* sel* ibias", "out"), ("in* sel* en ibias", "out en")])
def test_port_needs_one_direction(inputs, outputs):
    with pytest.raises(lef.LefError, match="port en is given"):
        lef.kinds(PORTS, inputs.split(), outputs.split(), power=["vdd"], ground=["vss"])


# Check of the written pins

def test_check_passes_the_written_abstract(tmp_path):
    done = check(write_lef(tmp_path))

    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["pins = 7", "wrong_pins = 0"]


def test_check_counts_wrong_pins(tmp_path):
    path = write_lef(tmp_path)
    text = path.read_text().replace("  PIN out\n    DIRECTION OUTPUT ;", "  PIN out\n    DIRECTION INOUT ;")
    path.write_text(text.replace("  PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;",
                                 "  PIN vdd\n    DIRECTION INOUT ;\n    USE SIGNAL ;"))

    done = check(path)

    assert done.stdout.splitlines() == ["pins = 7", "wrong_pins = 2"]
    assert "out is INOUT ANALOG, expected OUTPUT ANALOG" in done.stderr


@pytest.mark.parametrize("change", ["no use", "missing pin", "missing file"])
def test_check_refuses_an_unreadable_abstract(tmp_path, change):
    path = write_lef(tmp_path)
    text = path.read_text()
    if change == "no use":
        path.write_text(text.replace("    USE ANALOG ;\n", "", 1))
    elif change == "missing pin":
        start = text.index("  PIN sel0")
        path.write_text(text[:start] + text[text.index("  END sel0\n") + len("  END sel0\n"):])
    else:
        path = tmp_path / "absent.lef"

    done = check(path)

    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("lef_pins: ")
