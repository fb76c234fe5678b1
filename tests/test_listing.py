import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

sys.path.insert(0, str(Path(__file__).parent.parent / "bench"))

import listing
from listing import Case, NetlistError, Transistor

TOP_NETS = listing.TOP_NETS
TOP_PORTS = " ".join(TOP_NETS[:-1]) + " vss"

CELLS = f"""\
.subckt grovix {TOP_PORTS}
Xg0 in0 mid sel0 vdd vss pair
XR1 mid out vss rppd w=1u l=2u
.ends
.subckt pair a b sel vdd vss
XM1 a sel b vss sg13_hv_nmos w = 1u
+ l=0.45u
M2 b selb a vdd sg13_hv_pmos w=1u l=0.45u
XM3 selb sel gnd 0 sg13_hv_nmos w=1u l=0.45u
.ends
"""


def read(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return listing.read_subcircuits([netlist])


def test_flatten_maps_nets(tmp_path):
    found = listing.flatten(read(tmp_path, CELLS), "grovix", "xdut", TOP_NETS)

    assert found == [
        Transistor("xdut.xg0.xm1", "sg13_hv_nmos", "in0", "sel0", "xdut.mid", "0"),
        Transistor("xdut.xg0.m2", "sg13_hv_pmos", "xdut.mid", "xdut.xg0.selb", "in0", "vdd"),
        Transistor("xdut.xg0.xm3", "sg13_hv_nmos", "xdut.xg0.selb", "sel0", "0", "0")]


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("vdd vss pair", "vdd vss nokit_pair"), "neither"),
    (CELLS.replace("Xg0 in0 mid sel0 vdd vss", "Xg0 in0 mid sel0 vdd"), "has 5 ports"),
    (CELLS.replace("XM3 selb sel gnd 0", "XM3 selb sel gnd"), "has 3 terminals"),
    (CELLS + ".subckt pair a b\n.ends\n", "defined twice"),
    (CELLS.replace(".ends\n.subckt pair", ".subckt pair"), "inside grovix"),
    (CELLS.rsplit(".ends", 1)[0], "not closed"),
    (".ends\n" + CELLS, "without .subckt"),
    (None, "cannot read"),
])
def test_netlist_refused(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        subcircuits = read(tmp_path, text) if text else listing.read_subcircuits([tmp_path / "absent.spice"])
        listing.flatten(subcircuits, "grovix", "xdut", TOP_NETS)


# The second device sees the same voltages in reverse order, so a largest value
# found only at one end fails one of the two.
GATE = np.array([-2.0, 0.5, 1.0, 1.5, 1.2])
DRAIN = np.array([0.3, 0.5, 0.4, 3.4, 0.1])
DEVICES = [Transistor("xdut.m1", "sg13_hv_nmos", "d1", "g1", "0", "0"),
           Transistor("xdut.m2", "sg13_hv_nmos", "d2", "g2", "0", "0")]


def sweep_case(ends_only=False):
    return Case("sweep", "enabled", "{vdd}", False, {}, "Vsrc", 0.0, 1.0, 0.25, ends_only)


def write_sweep(folder, gate=GATE, drain=DRAIN, points=5):
    write_raw(folder / "sweep.raw", {"v(v-sweep)": np.linspace(0, 1, points), "v(src0)": np.linspace(0, 1, points),
                                     "v(g1)": gate, "v(d1)": drain, "v(g2)": gate[::-1], "v(d2)": drain[::-1]},
              plotname="DC transfer characteristic")


@pytest.mark.parametrize("ends_only, expected", [(False, (2.0, 2.3, 3.4)), (True, (2.0, 2.3, 0.3))])
def test_largest_over_the_sweep(tmp_path, ends_only, expected):
    write_sweep(tmp_path)

    result = listing.largest(tmp_path, sweep_case(ends_only), DEVICES)

    for name in ("xdut.m1", "xdut.m2"):
        assert [result[name][quantity] for quantity in listing.QUANTITIES] == pytest.approx(expected)


# The whole bench runs on a toy channel, with each case's operating points
# written in place of ngspice. The two enabled cases each hold some of a device's
# largest values, and the spike mid-sweep must not reach the overdrive column.
LEVEL_FILES = {
    "grovix.spice": f".subckt grovix {TOP_PORTS}\nXmux in0 in1 in2 in3 in4 in5 in6 in7 mux grovix_mux8\n"
                    "Xcore mux out out ibias en vdd vss grovix_core\n.ends\n",
    "grovix_mux8.spice": ".subckt grovix_mux8 p0 p1 p2 p3 p4 p5 p6 p7 mux\n"
                         "XM1 p0 p1 mux 0 sg13_hv_nmos w=1u l=1u\n.ends\n",
}
CORE = ".subckt grovix_core inp inn out ibias en vdd vss\nXM2 out inp vdd vdd sg13_hv_pmos w=1u l=1u\n.ends\n"


def spiked(sweep):
    return np.where(np.arange(len(sweep)) == len(sweep) // 2, 10.0, sweep)


LEVELS = {
    "enabled_low": {"in0": 1.0, "in1": 2.5, "xdut.mux": 0.5, "out": 0.5, "vdd": 3.3},
    "enabled_high": {"in0": 0.2, "in1": 0.2, "xdut.mux": -0.2, "out": 3.3, "vdd": 3.3},
    "disabled": {"in0": 0.0, "in1": 0.0, "xdut.mux": 0.0, "out": 0.0, "vdd": 3.2},
    "overdrive": {"in0": 1.0, "in1": spiked, "xdut.mux": 1.0, "out": 1.0, "vdd": 3.3},
    "injection": {"in0": 1.0, "in1": -0.8, "xdut.mux": 0.0, "out": 1.0, "vdd": 3.3},
    "bypass_low": {"in0": 3.3, "in1": 0.0, "xdut.mux": 3.3, "out": 3.3, "vdd": 3.3},
    "bypass_high": {"in0": 0.0, "in1": 3.3, "xdut.mux": 0.0, "out": 0.0, "vdd": 3.3},
    "trim_up": {"in0": 1.0, "in1": 0.5, "xdut.mux": 1.0, "out": 1.0, "vdd": 3.3},
    "trim_down": {"in0": 1.0, "in1": 1.9, "xdut.mux": 1.0, "out": 1.0, "vdd": 3.3},
}
EXPECTED = ["xmux.xm1,sg13_hv_nmos,enabled,2.0000,1.5000,0.5000",
            "xmux.xm1,sg13_hv_nmos,disabled,0.0000,0.0000,0.0000",
            "xmux.xm1,sg13_hv_nmos,overdrive,2.8000,2.8000,0.0000",
            "xmux.xm1,sg13_hv_nmos,injection,0.8000,1.8000,1.0000",
            "xmux.xm1,sg13_hv_nmos,bypass,3.3000,3.3000,0.0000",
            "xmux.xm1,sg13_hv_nmos,trim,0.9000,0.9000,0.0000",
            "xcore.xm2,sg13_hv_pmos,enabled,3.5000,3.5000,2.8000",
            "xcore.xm2,sg13_hv_pmos,disabled,3.2000,0.0000,3.2000",
            "xcore.xm2,sg13_hv_pmos,overdrive,2.3000,0.0000,2.3000",
            "xcore.xm2,sg13_hv_pmos,injection,3.3000,1.0000,2.3000",
            "xcore.xm2,sg13_hv_pmos,bypass,3.3000,0.0000,3.3000",
            "xcore.xm2,sg13_hv_pmos,trim,2.3000,0.0000,2.3000"]


def simulate(folder, case):
    count = round((case.stop - case.start) / case.step) + 1
    sweep = np.linspace(case.start, case.stop, count)
    waves = {"v(v-sweep)": sweep, listing.scale(case): sweep}
    for net, level in LEVELS[case.name].items():
        waves[f"v({net})"] = level(sweep) if callable(level) else np.full(count, level)
    write_raw(folder / f"{case.name}.raw", waves, plotname="DC transfer characteristic")


def bench(tmp_path, monkeypatch, levels=LEVEL_FILES):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    for name, text in levels.items():
        (root / "spice" / name).write_text(text)
    (tmp_path / "cells.spice").write_text(CORE)
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(listing, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(listing, "simulate", simulate)
    return tmp_path / "run"


def test_largest_over_states(tmp_path, monkeypatch, capsys):
    folder = bench(tmp_path, monkeypatch)

    code = listing.main([])

    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert (folder / "listing.csv").read_text().splitlines()[1:] == EXPECTED
    assert captured.out.splitlines() == ["devices = 2", "over_rating = 1", "vgs_max_v = 3.5",
                                         "vgd_max_v = 3.5", "vds_max_v = 3.3"]
    assert "| xcore.xm2 | sg13_hv_pmos | **3.500** | **3.500** | 2.800 |" in (folder / "listing.md").read_text()
    deck = (folder / "enabled_low.sp").read_text()
    assert "grovix_core.spice" not in deck and 'grovix_mux8.spice"' in deck
    assert "save v(in0) v(in1) v(out) v(src0) v(vdd) v(xdut.mux)" in deck


@pytest.mark.parametrize("change, message", [
    ("missing level", "cannot read"), ("short raw", "expected 141"), ("not finite", "not finite"),
    ("no netlist", "SIGNOFF_NETLIST"),
])
def test_bench_fails_without_a_table(tmp_path, monkeypatch, capsys, change, message):
    folder = bench(tmp_path, monkeypatch, {"grovix.spice": LEVEL_FILES["grovix.spice"]}
                   if change == "missing level" else LEVEL_FILES)
    if change == "short raw":
        monkeypatch.setattr(listing, "simulate", lambda run, case: write_raw(
            run / f"{case.name}.raw", {"v(v-sweep)": [0.5, 0.6], "v(src0)": [0.5, 0.6]}))
    elif change == "not finite":
        monkeypatch.setitem(LEVELS["disabled"], "out", np.nan)
    elif change == "no netlist":
        monkeypatch.delenv("SIGNOFF_NETLIST")

    code = listing.main([])

    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert captured.err.startswith("listing: ") and message in captured.err
    assert not (folder / "listing.md").exists()


def test_network_drives_bypass_and_trim_code():
    case = Case("trim", "trim", "{vdd}", False, {"src0": 1.0, "src1": 0.5, "rest": 0.5}, "Vsrc", 0.5, 1.9, 0.01,
                False, code=-5)
    lines = listing.network(case, 3.3)

    assert "Vbyp byp 0 0" in lines
    levels = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Vtrim")}
    assert levels == {"trim0": "{vdd}", "trim1": "0", "trim2": "{vdd}", "trim3": "0", "trim4": "0", "trim5": "0",
                      "trim6": "{vdd}"}
    assert lines[-1] == "xdut " + " ".join(TOP_NETS[:-1]) + " 0 grovix"

    bypass = Case("bypass", "bypass", "{vdd}", False, {"src0": 1.0, "src1": 0.0, "rest": 0.0}, "Vsrc", 0.0, 3.3,
                  0.01, False, bypass=True)
    assert "Vbyp byp 0 {vdd}" in listing.network(bypass, 3.3)
