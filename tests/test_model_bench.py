import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model
from sat import BenchError


def test_settle_stimulus_is_the_settle_bench():
    network, transient = model.settle_stimulus(ROOT)

    assert "Vsrc src0 0 pwl(0 0.55 1u 0.55 1.002u 1.55)" in network
    assert "Ven en 0 {vdd}" in network
    assert "Cload out 0 5p" in network
    assert not any(line.lower().startswith(".include") for line in network)
    assert sum(line.startswith("Xdut ") for line in network) == 1
    assert transient == "tran 0.1n 2.5u 0 0.5n"


def test_settle_stimulus_needs_one_source_line(tmp_path):
    (tmp_path / "bench").mkdir()
    for name in ("channel.inc", "pads.inc", "select0.inc"):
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
