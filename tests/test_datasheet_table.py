import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from crossings_tables import TableError
from datasheet_table import cells, corner_of, read_values, source, worst

CORNERS = {"tt": {}, "ss_cold": {}, "ss_hot": {}, "ff_hot": {}}
GAIN = {"name": "gain", "figure": "ota_ac.gain_db", "min": 62}
SETTLE = {"name": "settle", "figure": "settle.t_ns", "max": 400}
OFFSET = {"name": "offset", "figure": "offset.vos_mv", "min": -7, "max": 7}


@pytest.mark.parametrize("values", [[69.8, 67.7, 70.5], [70.5, 67.7, 69.8]])
def test_worst_of_a_lower_limit_in_either_order(values):
    assert worst(values, GAIN) == 67.7


@pytest.mark.parametrize("values", [[155.2, 161.1, 152.6], [152.6, 161.1, 155.2]])
def test_worst_of_an_upper_limit_in_either_order(values):
    assert worst(values, SETTLE) == 161.1


@pytest.mark.parametrize("values", [[-2.72, 2.65], [2.65, -2.72]])
def test_worst_of_a_two_sided_limit(values):
    assert worst(values, OFFSET) == -2.72


def test_worst_needs_values_and_a_limit():
    with pytest.raises(TableError):
        worst([], GAIN)
    with pytest.raises(TableError):
        worst([1.0], {"name": "bare", "figure": "x.y"})


def test_places():
    assert corner_of("ss_hot") == ("ss_hot", "")
    assert corner_of("tt temp=85") == ("tt", "temp=85")
    assert corner_of("tt, 3sigma of 30 samples") == ("tt", "30 samples")
    assert corner_of("tt sample 17") == ("tt", "each sample")
    with pytest.raises(TableError):
        corner_of("tt, something else")


def test_cells_of_a_corner_row():
    entries = [("tt", 69.79, "dB"), ("ss_cold", 70.52, "dB"), ("ss_hot", 67.71, "dB"), ("ff_hot", 68.17, "dB")]

    assert cells(GAIN, entries, CORNERS) == ("67.71", "69.79", "70.52", "ss_hot")


def test_cells_of_a_sampled_row_have_no_typical():
    entries = [("tt, 3sigma of 30 samples", -2.717, "mV"), ("tt, 3sigma of 30 samples", 2.652, "mV")]

    assert cells(OFFSET, entries, CORNERS) == ("-2.717", "", "2.652", "tt (30 samples)")


def test_cells_of_a_row_held_in_each_sample():
    step = {"name": "trim_step_mismatch", "max": 0.15}
    entries = [("tt sample 1", 0.0771, "mV"), ("tt sample 2", 0.0920, "mV"), ("tt sample 3", 0.0719, "mV")]

    assert cells(step, entries, CORNERS) == ("0.0719", "", "0.092", "tt (each of 3 samples)")


def test_cells_refuse_an_unknown_corner():
    with pytest.raises(TableError, match="no corner"):
        cells(GAIN, [("nokit_hot", 70.0, "dB")], CORNERS)


def test_cells_of_a_layout_figure():
    area = {"name": "macro_area", "max": 40000}
    assert corner_of("the bounding box of grovix") == ("the bounding box of grovix", "")
    assert cells(area, [("the bounding box of grovix", 36505.0, "um2")], CORNERS) == (
        "3.65e+04", "", "3.65e+04", "the bounding box of grovix")
    with pytest.raises(TableError, match="no corner"):
        cells(area, [("the bounding box of grovix", 1.0, "um2"), ("the bounding box of grovix", 2.0, "um2")],
              CORNERS)


def test_source_of_a_model_row():
    assert source("grovix", {"figure": "model.settle_err_pct"}) == "model against extracted macro and leaves"
    assert source("grovix_schematic", {"figure": "sat.margin_mv"}) == "schematic"


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,69.79,dB,schematic\ngain,ss_hot,67.71,dB,schematic\n")

    assert read_values(path) == {"gain": [("tt", 69.79, "dB"), ("ss_hot", 67.71, "dB")]}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngain,tt,69.79\n",
    "row,where,value,unit,netlist\ngain,tt,sixty,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,69.79,dB\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_values(path)


def test_missing_values_file(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_values(tmp_path / "values.csv")
