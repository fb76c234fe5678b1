import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

import crossings_tables as tables
from crossings_tables import TableError

CORNERS = {"ff_cold": {"process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
           "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 85}}
ROWS = {"gain": {"figure": "ota_ac.gain_db", "min": 62, "unit": "dB"},
        "ugb": {"figure": "ota_ac.ugb_mhz", "min": 8, "unit": "MHz"},
        "settle": {"figure": "settle.t_ns", "max": 400, "unit": "ns"},
        "offset": {"figure": "offset.vos_mv", "min": -7, "max": 7, "samples": 4, "statistic": "3sigma",
                   "unit": "mV"},
        "margin": {"figure": "sat.margin_mv", "min": 0, "samples": 4, "unit": "mV"}}


def cells(lines, first):
    """The cells of the table line that begins with a given word, cut at the columns of its border."""
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{first} "))
    border = next(lines[number] for number in range(index, -1, -1) if lines[number].startswith("="))
    columns = [(start, start + len(run)) for start, run in zip(
        [0] + [position + 1 for position, letter in enumerate(border) if letter == " "], border.split())]
    return [lines[index][start:end].strip() for start, end in columns]


@pytest.mark.parametrize("row, samples, worst", [
    ("margin", [(11, 3.0), (12, 1.0)], 12),
    ("settle", [(11, 390.0), (12, 150.0)], 11),
    ("offset", [(11, -6.5), (12, 5.0)], 11),
    ("offset", [(11, -1.0), (12, 6.5)], 12),
])
def test_worst_sample_in_both_orders(row, samples, worst):
    assert tables.worst_sample(samples, ROWS[row])[0] == worst
    assert tables.worst_sample(samples[::-1], ROWS[row])[0] == worst


def test_corner_of_longest_name():
    corners = {"tt": {}, "tt_wcs": {}}
    assert tables.corner_of("tt_wcs_temp_85", corners) == "tt_wcs"
    assert tables.corner_of("tt_temp_85", corners) == "tt"
    with pytest.raises(TableError):
        tables.corner_of("nokit_tt", corners)


HEADER = "row,where,value,unit,netlist"


def crossings_folder(tmp_path, records, header=HEADER):
    spec = tmp_path / "spec"
    for bench in ("ota_ac", "settle"):
        for corner in CORNERS:
            (spec / bench / corner).mkdir(parents=True)
    (spec / "settle" / "ss_hot" / "command.log").write_text("t_ns = 180\nsettle: done\n")
    (spec / "values.csv").write_text("\n".join([header, *records]) + "\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "grovix_core.spice").write_text("")
    (tmp_path / "netlists" / "grovix_prot.schematic.spice").write_text("")
    return tmp_path


# Two values of a row at one corner, as a row with two temperatures gives, must
# show the worse of them whichever signoff wrote first.
@pytest.mark.parametrize("order", [1, -1])
def test_crossings_table(tmp_path, order):
    records = ["gain,ff_cold temp=-40,70.5,dB,layout", "gain,ff_cold temp=85,64,dB,layout"][::order]
    records += ["gain,ss_hot temp=-40,61.5,dB,layout", "gain,ss_hot temp=85,63,dB,layout"][::order]
    records += ["settle,ff_cold,400,ns,layout"]

    lines, failed = tables.crossings(crossings_folder(tmp_path, records), CORNERS, ROWS)

    assert failed
    assert cells(lines, "ff_cold") == ["ff_cold", "ff", "3.6 V", "-40 C", "bcs"]
    assert cells(lines, "ss_hot") == ["ss_hot", "ss", "3.0 V", "85 C", "typ"]
    assert cells(lines, "gain") == ["gain", "``ota_ac.gain_db``", "at least 62 dB", "64", "**61.5**"]
    assert cells(lines, "ugb")[3:] == ["**none**", "**none**"]
    assert cells(lines, "settle")[3:] == ["400", "*180*"]
    assert "offset" not in "\n".join(lines)
    assert "Missed rows: gain at ss_hot (61.5 dB)." in lines
    assert "Not recorded by signoff: settle at ss_hot." in lines
    assert "Not measured: ugb at every corner." in lines
    assert any(line.endswith("In these runs grovix_core ran as its extracted layout and grovix_prot as schematics.")
               for line in lines)


@pytest.mark.parametrize("header, record, missing", [
    (HEADER, "gain,nokit,70.5,dB,layout", None),
    (HEADER, "gain,ff_cold,70.5x,dB,layout", None),
    ("row,place,number,unit", "gain,ff_cold,70.5,dB,layout", None),
    (HEADER, "", None),
    (HEADER, "gain,ff_cold,70.5,dB,layout", "spec/values.csv"),
    (HEADER, "gain,ff_cold,70.5,dB,layout", "netlists/*"),
])
def test_crossings_refuses(tmp_path, header, record, missing):
    folder = crossings_folder(tmp_path, [record], header)
    for path in folder.glob(missing or "none"):
        path.unlink()

    with pytest.raises((TableError, ValueError)):
        tables.crossings(folder, CORNERS, ROWS)


OFFSETS = {11: 1.0, 12: 2.0, 13: 6.0, 14: 3.0}
MARGINS = {21: 5.0, 22: 4.0, 23: 9.0, 24: 8.0}


def mismatch_folder(tmp_path, offsets=OFFSETS, seeds=True):
    for bench, figure, samples in (("offset", "vos_mv", offsets), ("sat", "margin_mv", MARGINS)):
        for index, (seed, value) in enumerate(samples.items(), 1):
            run = tmp_path / bench / "spec" / bench / f"ss_hot_sample_{index}"
            run.mkdir(parents=True)
            (run / "header.spice").write_text(f".option seed={seed} method=gear\n" if seeds else "\n")
            (run / "command.log").write_text(f"{figure} = {value}\n" if value is not None else "devices = 3\n")
    return tmp_path


def test_mismatch_table(tmp_path):
    lines, failed = tables.mismatch(mismatch_folder(tmp_path), CORNERS, ROWS)

    # sigma of 1, 2, 3 and 6 over n - 1 is the square root of 14/3
    assert failed
    assert cells(lines, "offset") == ["offset", "ss_hot", "4", "mV", "3", "2.16", "-3.481 to 9.481", "6 (seed 13)",
                                      "at least -7 and at most 7 mV", "**missed**"]
    assert cells(lines, "margin") == ["margin", "ss_hot", "4", "mV", "6.5", "2.38", "every sample", "4 (seed 22)",
                                      "at least 0 mV", "met"]


@pytest.mark.parametrize("change", ["empty", "short", "no figure", "no seed"])
def test_mismatch_refuses(tmp_path, change):
    if change == "short":
        mismatch_folder(tmp_path, dict(list(OFFSETS.items())[:3]))
    elif change == "no figure":
        mismatch_folder(tmp_path, OFFSETS | {14: None})
    elif change == "no seed":
        mismatch_folder(tmp_path, seeds=False)

    with pytest.raises(TableError):
        tables.mismatch(tmp_path, CORNERS, ROWS)


def test_main_fails_without_runs(tmp_path, capsys):
    for kind in ("crossings", "mismatch"):
        assert tables.main([kind, str(tmp_path / "absent")]) == 1
        assert capsys.readouterr().err.startswith("crossings_tables: ")
