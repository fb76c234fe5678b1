import re
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import scan16  # noqa: E402
from measure.deck import BenchError  # noqa: E402


def scan_waves(first, last, miss=None, dip=0.0, step=5e-9):
    """out at each channel's pad through its slot, with an optional miss of one channel
    and a dip right after each edge."""
    levels = scan16.pads()
    time = np.arange(0, (last - first + 1) * scan16.SLOT + step / 2, step)
    slot = np.minimum((time / scan16.SLOT).astype(int), last - first)
    out = np.array([levels[first + index] for index in slot])
    if miss is not None:
        out[slot == miss - first] += 2 * scan16.BAND
    for edge in range(1, last - first + 1):
        out[np.isclose(time, edge * scan16.SLOT + 10e-9, rtol=0, atol=1e-12)] -= dip
    return {"time": time, "v(out)": out}


def test_pads_span_the_range():
    levels = scan16.pads()

    assert len(levels) == 16
    assert levels[0] == pytest.approx(0.55)
    assert levels[-1] == pytest.approx(1.55)
    assert np.all(np.diff(levels) > 0.06)


@pytest.mark.parametrize("first, last", [(0, 3), (8, 11), (12, 15)])
def test_one_select_high_in_each_slot(first, last):
    lines = scan16.deck_lines(ROOT, first, last, lambda node: node)
    selects = {int(found[1]): found[2] for line in lines if (found := re.match(r"Vsel(\d+) sel\d+ 0 (\S.*)$", line))}

    assert sorted(selects) == list(range(16))
    assert sum(1 for channel in range(16) if selects[channel] == "0") == 16 - (last - first + 1)
    assert selects[first].startswith("pwl(0 {vdd}")
    assert selects[last].endswith("{vdd})")
    assert f".param selected={first} selected_pad={scan16.pads()[first]:.6f}" in lines


def test_a_middle_select_rises_and_falls_at_its_slot():
    assert scan16.select(9, 8, 11) == "pwl(0 0 1e-06 0 1.002e-06 {vdd} 2e-06 {vdd} 2.002e-06 0)"
    assert scan16.select(3, 8, 11) == "0"


def test_nodesets_are_renamed_for_a_flat_netlist():
    lines = scan16.deck_lines(ROOT, 8, 11, lambda node: node.replace("xmux.", "xmux_"))

    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert "v(xdut.xmux_xch8.selb)" in nodesets
    assert "xdut.xmux.xch" not in nodesets


def test_every_channel_passes(tmp_path):
    write_raw(tmp_path / "scan.raw", scan_waves(4, 7, dip=3e-3))

    passed, dip = scan16.judge(tmp_path / "scan.raw", 4, 7)

    assert passed == 4
    assert dip == pytest.approx(3e-3, abs=1e-9)


def test_a_channel_off_its_pad_is_not_counted(tmp_path):
    write_raw(tmp_path / "scan.raw", scan_waves(12, 15, miss=14))

    passed, _ = scan16.judge(tmp_path / "scan.raw", 12, 15)

    assert passed == 3


def test_a_record_cut_short_is_refused(tmp_path):
    waves = scan_waves(0, 3)
    keep = waves["time"] < 3.5e-6
    write_raw(tmp_path / "scan.raw", {name: values[keep] for name, values in waves.items()})

    with pytest.raises(BenchError, match="before its last slot"):
        scan16.judge(tmp_path / "scan.raw", 0, 3)


def test_without_signoff_settings_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)

    assert scan16.main(["--root", str(ROOT)]) == 1
    assert "is not set" in capsys.readouterr().err
