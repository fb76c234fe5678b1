import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model
from measure.deck import BenchError

PINS = "inp inn out ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss"
FIXTURES = ("channel.inc", "grovix.inc", "pads.inc", "start.inc", "start_core.inc", "select0.inc")


def test_settle_stimulus_is_the_settle_bench():
    network, transient = model.settle_stimulus(ROOT)

    assert "Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55)" in network
    assert "Ven en 0 {vdd}" in network
    assert "Cload out 0 5p" in network
    assert not any(line.lower().startswith(".include") for line in network)
    assert sum(line.startswith("Xdut ") for line in network) == 1
    assert transient == "tran 0.1n 2.5u 0 2n"


def test_settle_stimulus_needs_one_source_line(tmp_path):
    (tmp_path / "bench").mkdir()
    for name in FIXTURES:
        (tmp_path / "bench" / name).write_text((ROOT / "bench" / name).read_text())
    deck = (ROOT / "bench" / "settle.sp").read_text()
    (tmp_path / "bench" / "settle.sp").write_text(deck + "\nVsrc src0 0 1.0\n")

    with pytest.raises(BenchError, match="2 source lines"):
        model.settle_stimulus(tmp_path)


def test_settle_stimulus_needs_its_included_fixtures(tmp_path):
    (tmp_path / "bench").mkdir()
    for name in ("channel.inc", "grovix.inc", "select0.inc", "settle.sp"):
        (tmp_path / "bench" / name).write_text((ROOT / "bench" / name).read_text())

    with pytest.raises(BenchError, match="pads.inc"):
        model.settle_stimulus(tmp_path)


def test_core_step_takes_the_settle_bench_cap():
    _, transient = model.settle_stimulus(ROOT)
    cap = model.step_cap(transient)

    assert cap == "2n"
    assert "tran 0.1n 5e-06 0 2n" in model.core_step("core_step", cap)
    with pytest.raises(BenchError, match="no step cap"):
        model.step_cap("tran 0.1n 2.5u")


def test_core_decks_hold_the_trim_at_code_zero():
    decks = [model.core_ac(), model.core_sweep(), model.core_step("core_step", "2n")]
    for deck in decks:
        core = [line.split() for line in deck if line.startswith("Xcore ")]
        assert len(core) == 1
        assert core[0][6:13] == ["0"] * 7
        assert core[0][-1] == "grovix_core" and len(core[0]) == 16


def test_core_trim_takes_both_signs_of_the_largest_code():
    deck = model.core_trim(3.3)

    assert "Xcore inp out out ibias en mag mag mag mag mag mag sign vdd 0 grovix_core" in deck
    assert "Vmag mag 0 {vdd}" in deck
    assert "Vin inp 0 1" in deck
    assert "dc Vsign 0 3.3 3.3" in deck


def test_falling_swaps_the_levels():
    line = "Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55)"

    assert model.falling(line) == "Vsrc src0 0 pwl(0 1.55 1u 1.55 1.002u 0.55)"


@pytest.mark.parametrize("line, reason", [
    ("Vsrc src0 0 1.0", "not a pwl"),
    ("Vsrc src0 0 pwl(0 0.55 1u)", "pairs"),
    ("Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55 2u 2.0)", "one rising step"),
    ("Vsrc src0 0 pwl(0 1.55 1u 1.55 1.002u 0.55)", "one rising step"),
    ("Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55V)", "plain numbers"),
])
def test_falling_refuses_another_source(line, reason):
    with pytest.raises(BenchError, match=reason):
        model.falling(line)


def test_channel_falls_through_the_same_fixture():
    rising = model.channel_settle(ROOT, "settle_model")
    falling = model.channel_settle(ROOT, "fall_settle_model", fall=True)

    changed = [(up, down) for up, down in zip(rising, falling) if up != down]
    assert len(rising) == len(falling)
    assert changed == [("Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55)", "Vsrc src0 0 pwl(0 1.55 1u 1.55 1.002u 0.55)"),
                       ("write settle_model.raw v(src0) v(out)", "write fall_settle_model.raw v(src0) v(out)")]
    assert "tran 0.1n 2.5u 0 2n" in falling


@pytest.mark.parametrize("low, high", [(0.55, 1.55), (1.55, 0.55)])
def test_settling_of_either_edge(low, high):
    time = np.linspace(0, 2.5e-6, 25001)
    source = np.where(time < 1.001e-6, low, high)
    out = high + (low - high) * np.exp(-np.clip(time - 1.001e-6, 0, None) / 20e-9)

    # an exponential of 20 ns is within 1 mV of a 1 V step after 20 ns ln(1000)
    assert model.step_settling(time, source, out) == pytest.approx(20e-9 * np.log(1000), rel=1e-3)


def test_settle_stimulus_starts_the_channel():
    network, _ = model.settle_stimulus(ROOT)
    starts = model.start_nodes(network, lambda node: node)

    assert any("v(xdut.xcore.xota.tail)=" in line for line in starts)
    continued = [line for index, line in enumerate(starts)
                 if line.lstrip().startswith("+") and starts[index - 1].lower().startswith(".nodeset")]
    assert not continued


def test_start_nodes_joins_continuations_and_renames():
    lines = [".nodeset v(xdut.xcore.vbt)={vdd-1.05} v(out)=1.0", "+ v(xdut.xcore.xota.tail)=1.75",
             "Rload out 0 1k", "+ m=1"]

    renamed = model.start_nodes(lines, lambda node: node.replace("xota.", "xota_"))

    assert renamed == [".nodeset v(xdut.xcore.vbt)={vdd-1.05} v(out)=1.0 v(xdut.xcore.xota_tail)=1.75",
                       "Rload out 0 1k", "+ m=1"]


def test_start_nodes_drops_what_rename_leaves_out():
    lines = [".nodeset v(xdut.xcore.vbt)=2.0", ".nodeset v(xdut.xcore.vcn)=0.97 v(out)=1.0"]

    kept = model.start_nodes(lines, lambda node: None if node.startswith("xdut.xcore.") else node)

    assert kept == [".nodeset v(out)=1.0"]


def test_start_nodes_refuses_an_unread_node():
    with pytest.raises(BenchError, match="every node"):
        model.start_nodes([".nodeset v(out)=1.0 v(mux) 1.0"], lambda node: node)


def test_core_nodes_follow_the_netlist(tmp_path):
    header, flat, hierarchical = (tmp_path / name for name in ("header.spice", "flat.spice", "hier.spice"))
    header.write_text("* header\n")
    flat.write_text(f".subckt grovix_core {PINS}\n"
                    "X0 xota_tail vbt vdd vdd sg13_hv_pmos w=10u l=2u\n.ends grovix_core\n")
    hierarchical.write_text(f".subckt grovix_core {PINS}\n"
                            "Xota inp inn out vbt vdd vss grovix_ota\n.ends grovix_core\n")

    on_flat = model.Bench(ROOT, header, flat, tmp_path, 3.3)
    on_hierarchy = model.Bench(ROOT, header, hierarchical, tmp_path, 3.3)

    assert on_flat.core_node("xdut.xcore.xota.tail", model=False) == "xdut.xcore.xota_tail"
    assert on_hierarchy.core_node("xdut.xcore.xota.tail", model=False) == "xdut.xcore.xota.tail"
    assert on_flat.core_node("xdut.xcore.xota.tail", model=True) is None
    assert on_flat.core_node("xdut.xmux.xch0.on", model=True) == "xdut.xmux.xch0.on"


def test_bench_refuses_a_core_with_other_pins(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "core.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt grovix_core inp inn out ibias en vdd vss\n"
                       "Xota inp inn out vbt vdd vss grovix_ota\n.ends grovix_core\n")

    with pytest.raises(BenchError, match="ports inp inn out ibias en vdd vss"):
        model.Bench(ROOT, header, netlist, tmp_path, 3.3)


def test_model_card_keeps_the_pins():
    card = model.model_card({"a0": 5612.11, "gm": 5.64568e-4})

    assert card[0] == ".model grovix_core_fit grovix_ota a0=5612.11 gm=0.000564568"
    assert card[1] == f".subckt grovix_core {PINS}"
    assert card[2].split()[1:] == PINS.split() + ["grovix_core_fit"]


def test_model_module_has_the_core_pins():
    source = (ROOT / "model" / "grovix_ota.va").read_text()

    assert f"module grovix_ota({PINS.replace(' ', ', ')});" in source


def test_missing_model_source(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model.compile_model(tmp_path, tmp_path)


def test_bench_without_settings(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)

    assert model.main([]) == 1
