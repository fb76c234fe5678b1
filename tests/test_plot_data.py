import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

import plot_loop
import plot_offset
import plot_trim
from plot_loop import PlotError as LoopError
from plot_offset import PlotError as OffsetError

ROOT = Path(__file__).parent.parent


# loop gain

def loop_vectors(low, mid, top, frequency=(1.0, 10.0, 20.0, 30.0)):
    vectors = {"frequency": list(frequency)}
    for key, (db, phase) in zip(("low", "mid", "top"), (low, mid, top)):
        vectors[f"db{key}"] = db
        vectors[f"ph{key}"] = phase
    return vectors


# Each input falls through 0 dB halfway between two points, so the linear
# crossing and the phase there are exact.
STEPS = {"low": ([40, 10, -10, -20], [0, -60, -120, -150]),
         "mid": ([40, 20, 10, -10], [0, -40, -80, -130]),
         "top": ([40, 10, -10, -20], [0, -80, -140, -170])}
EXPECTED = {"0.5 V": (40, 15, 90), "1.0 V": (40, 25, 75), "VDD-1.4 V": (40, 15, 70)}


@pytest.mark.parametrize("binary", [True, False])
def test_loop_known_crossings(tmp_path, binary):
    path = tmp_path / "ota_ac.raw"
    write_raw(path, loop_vectors(*STEPS.values()), plotname="AC Analysis", binary=binary)

    frequency, loops = plot_loop.loop_data(path)
    results = plot_loop.figures(frequency, loops)

    assert list(results) == list(EXPECTED)
    for label, expected in EXPECTED.items():
        assert results[label] == pytest.approx(expected)
    assert plot_loop.worst(results) == "VDD-1.4 V"


def test_loop_single_pole(tmp_path):
    frequency = np.logspace(0, 9, 361)
    gain, pole = 1000.0, 1e4
    response = gain / (1 + 1j * frequency / pole)
    db, phase = 20 * np.log10(abs(response)), np.degrees(np.angle(response))
    path = tmp_path / "ota_ac.raw"
    write_raw(path, loop_vectors((db, phase), (db, phase), (db, phase), frequency), plotname="AC Analysis")

    results = plot_loop.figures(*plot_loop.loop_data(path))

    unity = pole * math.sqrt(gain ** 2 - 1)
    for dc, crossing, margin in results.values():
        assert dc == pytest.approx(60, abs=1e-3)
        assert crossing == pytest.approx(unity, rel=2e-3)
        assert margin == pytest.approx(180 - math.degrees(math.atan(unity / pole)), abs=0.01)


@pytest.mark.parametrize("first, second", [("low", "top"), ("top", "low")])
def test_loop_worst_follows_the_data(tmp_path, first, second):
    steps = dict(STEPS, low=STEPS[first], top=STEPS[second])
    path = tmp_path / "ota_ac.raw"
    write_raw(path, loop_vectors(*steps.values()), plotname="AC Analysis")

    results = plot_loop.figures(*plot_loop.loop_data(path))

    assert plot_loop.worst(results) == ("VDD-1.4 V" if second == "top" else "0.5 V")


def test_loop_worst_in_both_orders():
    results = {"0.5 V": (70, 18.6e6, 65.5), "1.0 V": (75, 18.7e6, 65.3), "VDD-1.4 V": (76, 18.6e6, 64.1)}

    assert plot_loop.worst(results) == "VDD-1.4 V"
    assert plot_loop.worst(dict(reversed(results.items()))) == "VDD-1.4 V"
    tied = {"1.0 V": (75, 1e6, 60.0), "0.5 V": (70, 1e6, 60.0)}
    assert plot_loop.worst(tied) == plot_loop.worst(dict(reversed(tied.items()))) == "0.5 V"


@pytest.mark.parametrize("change", ["missing vector", "no crossing", "falling frequency", "not finite",
                                    "transient"])
def test_loop_refuses_bad_data(tmp_path, change):
    vectors = loop_vectors(*STEPS.values())
    plotname = "AC Analysis"
    if change == "missing vector":
        del vectors["phmid"]
    elif change == "no crossing":
        vectors["dbmid"] = [40, 30, 20, 10]
    elif change == "falling frequency":
        vectors["frequency"] = [1.0, 20.0, 10.0, 30.0]
    elif change == "not finite":
        vectors["phtop"] = [0, float("nan"), -140, -170]
    else:
        plotname = "Transient Analysis"
    path = tmp_path / "ota_ac.raw"
    write_raw(path, vectors, plotname=plotname)

    with pytest.raises(LoopError):
        plot_loop.figures(*plot_loop.loop_data(path))


def test_loop_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        plot_loop.loop_data(tmp_path / "ota_ac.raw")

    path = tmp_path / "ota_ac.raw"
    write_raw(path, loop_vectors(*STEPS.values()), plotname="AC Analysis")
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(LoopError, match="truncated"):
        plot_loop.loop_data(path)

    path.write_text("Title: not a raw file\nthis line is garbage\n")
    with pytest.raises(LoopError):
        plot_loop.loop_data(path)


def test_loop_main_fails_without_a_run(tmp_path, capsys):
    assert plot_loop.main([str(tmp_path), "--output", str(tmp_path / "loop.png")]) == 1
    assert "plot_loop: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "loop.png").exists()


# offset

OFFSET_ROW = {"figure": "offset.vos_mv", "min": -7, "max": 7, "samples": 30, "statistic": "3sigma"}


def offset_run(folder, values, corner="tt", recorded=None, core="grovix_core.schematic.spice"):
    """A signoff sim output folder with one run.log a sample and the recorded mean minus and plus 3 sigma."""
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        text = value if isinstance(value, str) else f"vos_mv = {value:g}"
        (run / "run.log").write_text(f"No. of Data Rows : 1\n{text}\nNote: Simulation executed\n")
    if recorded is None:
        _, _, low, high = plot_offset.statistics([float(value) for value in values])
        recorded = (low, high)
    where = f"{corner}, 3sigma of {len(values)} samples"
    lines = ["row,where,value,unit,netlist"] + [f'offset,"{where}",{value:.17g},mV,schematic' for value in recorded]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / core).write_text("")
    return folder


def read_offsets(folder, corner="tt"):
    return plot_offset.sample_values(folder, "offset", "vos_mv", corner, 30)


def test_offset_known_statistics(tmp_path):
    values = [1.0, -1.0] * 15
    folder = offset_run(tmp_path, values)

    found = read_offsets(folder)
    mean, sigma, low, high = plot_offset.statistics(found)

    assert found == values
    assert mean == pytest.approx(0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(30 / 29))
    assert (low, high) == pytest.approx((-3 * math.sqrt(30 / 29), 3 * math.sqrt(30 / 29)))
    plot_offset.check_recorded(folder, "offset", "tt", 30, low, high)
    assert plot_offset.netlist_text(folder) == "schematic grovix_core"


def test_offset_statistics_in_both_orders():
    values = np.linspace(-2, 1, 30) ** 3
    assert plot_offset.statistics(values) == pytest.approx(plot_offset.statistics(values[::-1]))


def test_offset_reads_samples_in_order(tmp_path):
    values = [0.1 * index for index in range(1, 31)]
    folder = offset_run(tmp_path, values)
    (folder / "spec" / "offset" / "ss_cold_sample_1").mkdir()

    assert read_offsets(folder) == pytest.approx(values)


@pytest.mark.parametrize("count", [29, 31])
def test_offset_refuses_a_wrong_count(tmp_path, count):
    folder = offset_run(tmp_path, [0.5] * count)

    with pytest.raises(OffsetError, match=f"holds {count} samples"):
        read_offsets(folder)


def test_offset_refuses_a_gap(tmp_path):
    folder = offset_run(tmp_path, [0.5] * 30)
    (folder / "spec" / "offset" / "tt_sample_30").rename(folder / "spec" / "offset" / "tt_sample_31")

    with pytest.raises(OffsetError, match="expected samples 1 to 30"):
        read_offsets(folder)


@pytest.mark.parametrize("line, message", [
    ("vos_mv = -1.2x", "does not parse"),
    ("vos_mv = ", "does not parse"),
    ("vos_mv = nan", "not finite"),
    ("vos_mv = 1.0\nvos_mv = 2.0", "2 times"),
    ("vos_mv_left = 1.0", "0 times"),
    ("Error: no such vector v(out)", "0 times"),
])
def test_offset_refuses_a_garbled_log(tmp_path, line, message):
    folder = offset_run(tmp_path, [0.5] * 29 + [line], recorded=(0, 0))

    with pytest.raises(OffsetError, match=message):
        read_offsets(folder)


def test_offset_refuses_a_missing_log(tmp_path):
    folder = offset_run(tmp_path, [0.5] * 30)
    (folder / "spec" / "offset" / "tt_sample_7" / "run.log").unlink()

    with pytest.raises(OffsetError, match="cannot read"):
        read_offsets(folder)


def test_offset_refuses_a_missing_run(tmp_path):
    with pytest.raises(OffsetError, match="does not exist"):
        read_offsets(tmp_path)


def test_offset_refuses_other_recorded_values(tmp_path):
    folder = offset_run(tmp_path, [1.0, -1.0] * 15, recorded=(-2.9, 3.1))

    with pytest.raises(OffsetError, match="records"):
        plot_offset.check_recorded(folder, "offset", "tt", 30, *plot_offset.statistics([1.0, -1.0] * 15)[2:])

    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(OffsetError, match="cannot read"):
        plot_offset.check_recorded(folder, "offset", "tt", 30, -3, 3)


def test_offset_row_of_the_schematic_configuration():
    row = plot_offset.row_of(ROOT / "signoff" / "grovix_schematic.toml")

    assert {key: row[key] for key in OFFSET_ROW} == OFFSET_ROW


def test_offset_main_fails_on_a_short_run(tmp_path, capsys):
    folder = offset_run(tmp_path, [0.5] * 29)

    assert plot_offset.main([str(folder), "--output", str(tmp_path / "offset.png")]) == 1
    assert "holds 29 samples" in capsys.readouterr().err
    assert not (tmp_path / "offset.png").exists()


# trim histogram


def test_trim_names_the_extracted_macro(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "grovix.spice").write_text("* macro\n")
    assert plot_trim.netlist_of(tmp_path) == "extracted macro grovix"


def test_trim_falls_back_to_the_core(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "grovix_core.schematic.spice").write_text("* core\n")
    assert plot_trim.netlist_of(tmp_path) == "schematic grovix_core"


def test_trim_refuses_a_run_without_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(OffsetError):
        plot_trim.netlist_of(tmp_path)


def test_trim_row_is_a_mismatch_row():
    row = plot_offset.row_of(ROOT / "signoff" / "grovix.toml", plot_trim.ROW)
    assert row["samples"] == 30 and row["figure"] == "trim_search.residual_mv"
