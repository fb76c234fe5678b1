import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model
from measure.deck import BenchError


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
    for name in ("channel.inc", "pads.inc", "start.inc", "select0.inc"):
        (tmp_path / "bench" / name).write_text((ROOT / "bench" / name).read_text())
    deck = (ROOT / "bench" / "settle.sp").read_text()
    (tmp_path / "bench" / "settle.sp").write_text(deck + "\nVsrc src0 0 1.0\n")

    with pytest.raises(BenchError, match="2 source lines"):
        model.settle_stimulus(tmp_path)


def test_settle_stimulus_needs_its_included_fixtures(tmp_path):
    (tmp_path / "bench").mkdir()
    for name in ("channel.inc", "select0.inc", "settle.sp"):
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


def test_settle_stimulus_starts_the_channel():
    network, _ = model.settle_stimulus(ROOT)
    starts = model.start_nodes(network, lambda node: node)

    assert any("v(xdut.xcore.xota.tail)=" in line for line in starts)
    assert not any(line.lstrip().startswith("+") for line in starts)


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
    flat.write_text(".subckt grovix_core inp inn out ibias en vdd vss\n"
                    "X0 xota_tail vbt vdd vdd sg13_hv_pmos w=10u l=2u\n.ends grovix_core\n")
    hierarchical.write_text(".subckt grovix_core inp inn out ibias en vdd vss\n"
                            "Xota inp inn out vbt vdd vss grovix_ota\n.ends grovix_core\n")

    on_flat = model.Bench(ROOT, header, flat, tmp_path, 3.3)
    on_hierarchy = model.Bench(ROOT, header, hierarchical, tmp_path, 3.3)

    assert on_flat.core_node("xdut.xcore.xota.tail", model=False) == "xdut.xcore.xota_tail"
    assert on_hierarchy.core_node("xdut.xcore.xota.tail", model=False) == "xdut.xcore.xota.tail"
    assert on_flat.core_node("xdut.xcore.xota.tail", model=True) is None
    assert on_flat.core_node("xdut.xmux.xch0.on", model=True) == "xdut.xmux.xch0.on"


def test_model_card_keeps_the_pins():
    card = model.model_card({"a0": 5612.11, "gm": 5.64568e-4})

    assert card[0] == ".model grovix_core_fit grovix_ota a0=5612.11 gm=0.000564568"
    assert card[1] == ".subckt grovix_core inp inn out ibias en vdd vss"
    assert card[2].split()[1:] == ["inp", "inn", "out", "ibias", "en", "vdd", "vss", "grovix_core_fit"]


def test_missing_model_source(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model.compile_model(tmp_path, tmp_path)


def test_bench_without_settings(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)

    assert model.main([]) == 1
