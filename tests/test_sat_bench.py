import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "bench" / "sat.py"
LEVELS = ("grovix_mux8", "grovix_core", "grovix")


def project(tmp_path, levels=True):
    """A project root with empty level files, enough to write and run the deck."""
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    if levels:
        for name in LEVELS:
            (root / "spice" / f"{name}.spice").write_text(f"* {name}\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    return root, {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "toy_ota.spice"),
                  "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt"}


def run(root, settings, *arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), *arguments], cwd=root, env=environment | settings,
                          capture_output=True, text=True, timeout=120)
    assert "=" not in done.stderr
    return done


def test_deck(tmp_path):
    root, settings = project(tmp_path)

    done = run(root, settings)

    # the level files are empty, so ngspice must stop on the missing grovix
    assert done.returncode != 0
    assert "margin_mv" not in done.stdout
    assert "ngspice reported" in done.stderr
    folder = tmp_path / "run"
    deck = (folder / "sat.sp").read_text()
    assert deck.startswith("* ")
    for name in LEVELS:
        assert f'.include "{root / "spice" / name}.spice"' in deck
    saved = re.findall(r"@n\.xdut\.xcore\.xota\.(\w+)\.(nsg13_hv_[np]mos)\[(vdss?)\]", deck)
    assert sorted(set((name, kind) for name, kind, _ in saved)) == [
        ("xm1", "nsg13_hv_pmos"), ("xm2", "nsg13_hv_pmos"), ("xm3", "nsg13_hv_pmos"),
        ("xm4", "nsg13_hv_nmos"), ("xm5", "nsg13_hv_nmos")]
    assert len(saved) == 10
    assert "dc Vsrc 0.5 1.9 0.01" in deck
    assert "Iib ibsup ibias 10u" in deck
    assert ("Xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en 0 0 0 0 0 0 0 0 "
            "ibias out vdd 0 grovix") in deck
    assert (folder / ".spiceinit").is_file()


def test_options_reach_the_deck(tmp_path):
    root, settings = project(tmp_path)

    run(root, settings | {"SIGNOFF_VDD": "3.0"}, "--path", "XTOP.XOTA", "--switch-nets", "vbp")

    deck = (tmp_path / "run" / "sat.sp").read_text()
    assert "dc Vsrc 0.5 1.6 0.01" in deck
    assert "@n.xtop.xota.xms1.nsg13_hv_nmos[vds]" in deck
    assert "xm1.nsg13" not in deck


@pytest.mark.parametrize("change", ["no devices", "missing level", "no supply", "no netlist"])
def test_refuses_without_printing_a_margin(tmp_path, change):
    root, settings = project(tmp_path, levels=change != "missing level")
    if change == "no devices":
        netlist = tmp_path / "cells.spice"
        netlist.write_text(".subckt grovix_ota inp inn out vbt vbp vcp vcn vdd vss\n"
                           "XMD a vss a vss sg13_hv_nmos w=1u l=1u\n"
                           "XMS out en vss vss sg13_hv_nmos w=1u l=1u\n.ends\n")
        settings["SIGNOFF_NETLIST"] = str(netlist)
    elif change == "no supply":
        del settings["SIGNOFF_VDD"]
    elif change == "no netlist":
        settings["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")

    done = run(root, settings)

    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("sat: ")


def test_extracted_core_found_by_nets(tmp_path):
    root, settings = project(tmp_path)
    (root / "spice" / "grovix_ota.spice").write_text((CASES / "toy_ota.spice").read_text())
    (root / "spice" / "grovix_core.spice").write_text(
        ".subckt grovix_core inp inn out ibias en vdd vss\n"
        "Xota inp inn out vbt vbp vcp vcn vdd vss grovix_ota\n.ends\n")
    settings["SIGNOFF_NETLIST"] = str(CASES / "toy_core_flat.spice")

    run(root, settings)

    # the extracted core replaces the level file, and its fingers are judged by their flat names
    deck = (tmp_path / "run" / "sat.sp").read_text()
    assert "grovix_core.spice" not in deck
    saved = sorted(set(re.findall(r"@n\.xdut\.xcore\.(x\d+)\.nsg13_hv_[np]mos\[vds\]", deck)))
    assert saved == ["x0", "x1", "x2", "x3", "x4", "x5", "x6", "x7"]
