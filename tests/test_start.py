"""Every node that a bench's .nodeset names exists in the schematic hierarchy.

ngspice only warns about a nodeset on a missing node and goes on without it, so a
renamed net would quietly bring the long operating points back.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure.saturation import logical_lines  # noqa: E402
from measure.deck import NODESET_ENTRY, fixture_lines  # noqa: E402


def definitions(text):
    """Subcircuits of a netlist, each with its nets and its instances, and the top level."""
    cells = {}
    top = {"nets": set(), "instances": {}, "nodesets": []}
    current = top
    for line in logical_lines(text):
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"nets": set(words[2:]), "instances": {}, "nodesets": []}
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            current = top
        elif keyword == ".nodeset":
            current["nodesets"] += [node for node, _ in NODESET_ENTRY.findall(line)]
        elif keyword.startswith("x"):
            current["instances"][keyword] = words[-1].lower()
            current["nets"].update(words[1:-1])
        elif keyword[0] in "rcvi" and len(words) >= 3:
            current["nets"].update(words[1:3])
    return cells, top


def library():
    cells = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        found, _ = definitions(path.read_text())
        cells.update(found)
    return cells


def deck_text(deck):
    """A deck with its bench fixtures written in."""
    return "\n".join(fixture_lines(ROOT, deck))


def missing(node, scope, cells):
    """The part of a hierarchical node name that the hierarchy does not hold, or None."""
    *path, net = node.lower().split(".")
    for instance in path:
        cell = scope["instances"].get(instance)
        if cell is None or cell not in cells:
            return instance
        scope = cells[cell]
    return None if net in {name.lower() for name in scope["nets"]} else net


# the decks, each with the least count of nodesets that its fixtures and its own lines give
@pytest.mark.parametrize("deck, least", [("offset.sp", 100), ("scan.sp", 100), ("wake.sp", 100), ("en_edge.sp", 100),
                                         ("ota_ac.sp", 100), ("settle16.sp", 100), ("leak16.sp", 100),
                                         ("trim_step.sp", 17)])
def test_every_nodeset_names_a_net(deck, least):
    cells = library()
    own, top = definitions(deck_text(deck))
    cells.update(own)

    checked = 0
    for scope in [top, *own.values()]:
        for node in scope["nodesets"]:
            assert missing(node, scope, cells) is None, f"{deck}: no net {node}"
            checked += 1
    assert checked >= least


def test_a_renamed_net_is_found():
    cells = library()
    _, top = definitions(deck_text("offset.sp"))

    assert missing("xdut.xmux.xch3.shunt", top, cells) is None
    assert missing("xdut.xmux.xch3.shunted", top, cells) == "shunted"
    assert missing("xdut.xcore.xota.tail", top, cells) is None
    assert missing("xdut.xcore.xamp.tail", top, cells) == "xamp"
