import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop_gain import LoopError, decibels, edges, least, read_sweep, read_table, tian, write_table
from measure.raw import RawError
from measure.saturation import NetlistError, parse_subcircuit

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import sink_compare

INPUT_RESISTANCE = 1e6
OUTPUT_RESISTANCE = 1e3
LOOPS = {"a": ("v(inna)", "i(vpa)", "v(innb)", "i(vpb)")}

TOY = """\
.subckt grovix_bias ibias en vbt vbp vcp vcn vdd vss
XMpcn vcn vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2
XMdcn vcn vcn vss vss sg13_hv_nmos w=4.8u
+ l=3u
XMoffn vcn enb vss vss sg13_hv_nmos w=2u l=0.6u
.ends grovix_bias
.subckt grovix_ota inp inn out vbt vbp vcp vcn vdd vss
XMbotl foldl mirror vss vss sg13_hv_nmos w=300u l=3u ng=12
XMbotr foldr mirror vss vss sg13_hv_nmos w=300u l=3u ng=12
XMcasl mirror vcn foldl vss sg13_hv_nmos w=200u l=1u ng=8
XMcasr out vcn foldr vss sg13_hv_nmos w=200u l=1u ng=8
.ends grovix_ota
.subckt grovix_core inp inn out ibias en vdd vss
Xbias ibias en vbt vbp vcp vcn vdd vss grovix_bias
Xota inp inn out vbt vbp vcp vcn vdd vss grovix_ota
.ends grovix_core
"""


def probes(amplification):
    """Tian's four probe values of an inverting amplifier that drives inn through its output resistance."""
    load = 1 / INPUT_RESISTANCE + (1 + amplification) / OUTPUT_RESISTANCE
    voltage_inn = 1 / OUTPUT_RESISTANCE / load
    current_inn = 1 / load
    return voltage_inn, -voltage_inn / INPUT_RESISTANCE, current_inn, -current_inn / INPUT_RESISTANCE


def expected_db(amplification):
    return 20 * np.log10(amplification * INPUT_RESISTANCE / (INPUT_RESISTANCE + OUTPUT_RESISTANCE))


def plot_bytes(name, vectors, complex_data):
    names = list(vectors)
    kind = "<c16" if complex_data else "<f8"
    table = np.column_stack([np.asarray(vectors[vector], dtype=kind) for vector in names])
    header = ["Title: test sweep", f"Plotname: {name}", f"Flags: {'complex' if complex_data else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
    return ("\n".join(header + ["Binary:"]) + "\n").encode() + table.astype(kind).tobytes()


def write_sweep(path, levels, amplifications, frequencies=None):
    data = b""
    for index, (level, amplification) in enumerate(zip(levels, amplifications)):
        data += plot_bytes("Operating Point", {"v(vdd)": [3.0], "v(src)": [level]}, False)
        values = probes(amplification)
        frequency = 1.0 if frequencies is None else frequencies[index]
        vectors = {"frequency": [frequency]} | {name: [value] for name, value in zip(LOOPS["a"], values)}
        data += plot_bytes("AC Analysis", vectors, True)
    Path(path).write_bytes(data)


def test_tian_known_answer():
    gain = tian(*probes(1000))

    assert gain == pytest.approx(1000 * INPUT_RESISTANCE / (INPUT_RESISTANCE + OUTPUT_RESISTANCE))


def test_sweep_known_answer(tmp_path):
    levels = [0.3, 0.5, 1.0]
    amplifications = [30, 1000, 5000]
    write_sweep(tmp_path / "sink.raw", levels, amplifications)

    gains = read_sweep(tmp_path / "sink.raw", levels, "v(src)", LOOPS)

    assert decibels(gains["a"]) == pytest.approx([expected_db(value) for value in amplifications])


@pytest.mark.parametrize("fault", ["plot missing", "level shifted", "vector missing", "frequency changed",
                                   "truncated", "file missing"])
def test_sweep_refuses(tmp_path, fault):
    levels = [0.3, 0.5, 1.0]
    path = tmp_path / "sink.raw"
    write_sweep(path, levels, [30, 1000, 5000], [1.0, 2.0, 1.0] if fault == "frequency changed" else None)
    wanted, loops = list(levels), LOOPS
    if fault == "plot missing":
        wanted.append(1.5)
    elif fault == "level shifted":
        wanted[1] = 0.525
    elif fault == "vector missing":
        loops = {"a": LOOPS["a"][:3] + ("i(vpc)",)}
    elif fault == "truncated":
        path.write_bytes(path.read_bytes()[:-9])
    elif fault == "file missing":
        path.unlink()

    with pytest.raises((LoopError, RawError)):
        read_sweep(path, wanted, "v(src)", loops)


def test_decibels_refuses_nonfinite():
    with pytest.raises(LoopError):
        decibels([1000, np.nan])
    with pytest.raises(LoopError):
        decibels([0, 10])


def test_edges_and_least():
    levels = [0.3, 0.4, 0.5, 0.6, 1.0, 1.4, 1.6]
    values = [40, 60, 64, 70, 75, 66, 58]

    low, high = edges(levels, values, 62, 1.0)

    assert low == pytest.approx(0.45)
    assert high == pytest.approx(1.5)
    assert least(levels, values, 0.5, 1.4) == (64, 0.5)
    assert edges(levels, [70] * 7, 62, 1.0) == (None, None)
    assert edges(levels, [60] * 7, 62, 1.0) == (None, None)
    with pytest.raises(LoopError):
        edges(levels, values, 62, 0.8)
    with pytest.raises(LoopError):
        least(levels, values, 1.7, 1.8)


def test_table_round_trip(tmp_path):
    path = tmp_path / "sink_gain.csv"
    write_table(path, {"corner": "ss_hot", "vdd": "3.0"}, {"input_v": [0.3, 0.5], "ours_db": [40.0, 67.7]})

    notes, columns = read_table(path, ("input_v", "ours_db"))

    assert notes == {"corner": "ss_hot", "vdd": "3.0"}
    assert list(columns["ours_db"]) == [40.0, 67.7]


@pytest.mark.parametrize("text", ["", "# corner = ss_hot\n", "input_v,ours_db\n0.3,forty\n",
                                  "input_v,ours_db\n0.3\n", "input_v\n0.3\n", "input_v,ours_db\n0.3,nan\n",
                                  "input_v,ours_db\n# corner = ss_hot\n0.3,40\n"])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "sink_gain.csv"
    path.write_text(text)

    with pytest.raises(LoopError):
        read_table(path, ("input_v", "ours_db"))
    with pytest.raises(LoopError):
        read_table(tmp_path / "absent.csv", ("input_v",))


def test_classic_copy_known_sizes():
    text, top, bottom = sink_compare.classic_copy(TOY)

    bias = parse_subcircuit(text, "grovix_bias_classic")
    diodes = {device.name: device for device in bias.devices}
    assert "XMdcn" not in diodes
    upper, lower = diodes["XMdcnt"], diodes["XMdcnb"]
    assert (upper.drain, upper.gate, upper.source, upper.bulk) == ("vcn", "vcn", "vcnmid", "vss")
    assert (lower.drain, lower.gate, lower.source, lower.bulk) == ("vcnmid", "vcnmid", "vss", "vss")
    assert upper.params == {"w": "40u", "l": "1u", "ng": "2"}
    assert lower.params == {"w": "30u", "l": "3u", "ng": "1"}
    assert str(top) == "w=40u l=1u ng=2"
    assert str(bottom) == "w=30u l=3u ng=1"

    core = re.search(r"^\.subckt grovix_core_classic .*?^\.ends grovix_core_classic$", text, re.M | re.S)[0]
    assert "grovix_bias_classic\n" in core
    assert "Xota inp inn out vbt vbp vcp vcn vdd vss grovix_ota" in core
    assert not re.search(r"^\.subckt (grovix_bias|grovix_core|grovix_ota)\s", text, re.M)


def test_classic_copy_of_the_product():
    text = "".join((ROOT / "spice" / f"{name}.spice").read_text()
                   for name in ("grovix_bias", "grovix_ota", "grovix_core"))

    copy, _, _ = sink_compare.classic_copy(text)

    product = parse_subcircuit(text, "grovix_bias").devices
    classic = parse_subcircuit(copy, "grovix_bias_classic").devices
    assert [device.name for device in classic if device.name.startswith("XMdcn")] == ["XMdcnt", "XMdcnb"]
    assert len(classic) == len(product) + 1


@pytest.mark.parametrize("old, new", [("XMdcn vcn", "XMdcx vcn"), ("XMdcn vcn vcn", "XMdcn vcn vbp"),
                                      ("XMcasr out vcn foldr vss sg13_hv_nmos w=200u",
                                       "XMcasr out vcn foldr vss sg13_hv_nmos w=100u"),
                                      ("w=300u", "w=300q"),
                                      ("Xbias ibias", "*Xbias ibias"), (".ends grovix_core\n", "")])
def test_classic_copy_refuses(old, new):
    assert old in TOY

    with pytest.raises(NetlistError):
        sink_compare.classic_copy(TOY.replace(old, new))


def test_sweep_levels():
    levels = sink_compare.sweep_levels(3.0)
    assert levels[0] == 0.3 and levels[-1] == 1.8
    assert {0.5, 1.0, 1.6} <= set(levels)
    assert len(levels) == 61

    odd = sink_compare.sweep_levels(3.15)
    assert {0.5, 1.0, 1.75, 1.95} <= set(odd)
    assert odd == sorted(set(odd))


def run_bench(tmp_path, settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "bench" / "sink_compare.py")], cwd=ROOT,
                          env=environment | settings, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("change", ["no settings", "extracted core", "no models"])
def test_bench_refuses_without_printing(tmp_path, change):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TOY)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.0"}
    if change == "no settings":
        settings = {}
    elif change == "extracted core":
        netlist.write_text(".subckt grovix_core inp inn out ibias en vdd vss\n"
                           "X0 out inp vss vss sg13_hv_nmos w=1u l=1u\n.ends\n")

    done = run_bench(tmp_path, settings)

    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("sink_compare: ")
    assert not (tmp_path / "run" / "sink_gain.csv").exists()
    if change == "no models":
        # the header has no kit models, so ngspice must stop on the MOS instances
        assert "ngspice reported" in done.stderr
