#!/usr/bin/env python3
"""Render the datasheet's table of figures from the sign-off runs of the configurations."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from crossings_tables import TableError, limit_text, load, run_figures, simple_table  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet_table.rst"
MODEL_OUTPUT = ROOT / "doc" / "model_table.rst"
TYPICAL = "tt"

# configuration, what its netlist is, in table order
CONFIGURATIONS = {
    "grovix": "extracted macro and leaves",
    "grovix_macro": "extracted macro",
    "grovix16": "extracted sixteen-channel macro",
    "grovix_core": "extracted core",
    "grovix_prot": "extracted protection",
    "grovix_tgate": "extracted T switch",
    "grovix_bypass": "extracted bypass switch",
    "grovix_schematic": "schematic",
}
# Rows whose figure comes from the model bench, which fits the model to the
# configuration's own core at each corner.
MODEL_BENCH = "model"
SAMPLED = re.compile(r"^(?P<corner>[^,\s]+), 3sigma of (?P<count>\d+) samples$")
EACH_SAMPLE = re.compile(r"^(?P<corner>[^,\s]+) sample (?P<index>\d+)$")
AT = re.compile(r"^(?P<corner>[^,\s]+) (?P<setting>\w+=\S+)$")


def worst(values, row):
    """The value nearest to, or furthest past, a limit of the row."""
    if not values:
        raise TableError(f"row {row['name']} has no values")
    if "min" not in row and "max" not in row:
        raise TableError(f"row {row['name']} has no limit")

    def room(value):
        return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)
    return min(values, key=room)


def read_values(path):
    """Each row's values by where it was judged, from a run's values.csv."""
    try:
        with path.open(newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path} does not begin with the header row,where,value,unit,netlist")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise TableError(f"{path} line {number} has {len(line)} fields, not 5")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number} holds no number: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} holds {text}")
        values.setdefault(name, []).append((where, value, unit))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def verdict(folder):
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {folder / 'report.json'}: {error}") from None
    if "verdict" not in report:
        raise TableError(f"{folder / 'report.json'} has no verdict")
    return report


def corner_of(where):
    """The corner of a values.csv place, with what the row added to it."""
    if found := SAMPLED.match(where):
        return found["corner"], f"{found['count']} samples"
    if found := EACH_SAMPLE.match(where):
        return found["corner"], "each sample"
    if found := AT.match(where):
        return found["corner"], found["setting"]
    if re.fullmatch(r"[^,\s]+", where):
        return where, ""
    if re.fullmatch(r"the [\w ]+", where):
        return where, ""
    raise TableError(f"cannot read the place {where!r}")


def cells(row, entries, corners):
    """Least, typical and largest value, and the corner of the worst."""
    places = [(corner_of(where), value) for where, value, _ in entries]
    # A figure of the drawn shapes, such as an area, has one value and names its place.
    unknown = [corner for (corner, _), _ in places if corner not in corners]
    if unknown and not (len(places) == 1 and unknown[0].startswith("the ")):
        raise TableError(f"row {row['name']} was judged at {', '.join(unknown)}, which is no corner")
    values = [value for _, value in places]
    typical = [value for (corner, _), value in places if corner == TYPICAL]
    sampled = any(note.endswith("samples") or note == "each sample" for (_, note), _ in places)

    # A sampled row gives mean minus and plus three sigma, which are its range.
    least, largest = min(values), max(values)
    middle = "" if sampled or len(typical) != 1 else f"{typical[0]:.4g}"
    worst_value = worst(values, row)
    where = next(corner for (corner, _), value in places if value == worst_value)
    notes = sorted({note for (_, note), _ in places if note})
    if notes == ["each sample"]:
        notes = [f"each of {len(places)} samples"]
    return f"{least:.4g}", middle, f"{largest:.4g}", where + (f" ({', '.join(notes)})" if notes else "")


def source(configuration, row):
    netlist = CONFIGURATIONS[configuration]
    bench = row["figure"].split(".", 1)[0]
    return f"model against {netlist}" if bench == MODEL_BENCH else netlist


def render(folder, label):
    lines = [f".. Generated by doc/datasheet_table.py from {label}. Rerun the script, do not edit.", ""]
    table, verdicts = [], []
    for configuration in CONFIGURATIONS:
        run = folder / configuration
        report = verdict(run)
        verdicts.append(f"{configuration}: {report['verdict'].split(':')[0]}")
        corners, rows = load(ROOT / "signoff" / f"{configuration}.toml")
        values = read_values(run / "spec" / "values.csv")

        missing = [name for name in rows if name not in values]
        if missing:
            raise TableError(f"the {configuration} run has no values for {', '.join(missing)}")
        for name, row in rows.items():
            least, typical, largest, where = cells(row, values[name], corners)
            unit = row.get("unit", "")
            table.append([f"{name} ({configuration})", limit_text(row), least, typical, largest, unit, where,
                          source(configuration, row)])

    lines += simple_table(["row", "specification", "min", "typ", "max", "unit", "worst at", "source"], table)
    lines += [f"Verdicts of these runs: {'; '.join(verdicts)}.", ""]
    return "\n".join(lines)


# printed figure, heading and format of the fitted model's table
MODEL_COLUMNS = [
    ("gain_db", "a0 (dB)", ".1f"), ("gm_us", "gm (uS)", ".0f"), ("tau2_ns", "tau2 (ns)", ".2f"),
    ("slew_up_v_us", "slew up (V/us)", ".2f"), ("slew_down_v_us", "slew down (V/us)", ".2f"),
    ("itail_ua", "itail (uA)", ".1f"), ("cgate_pf", "cgate (pF)", ".3f"),
    ("vfold_v", "vfold (V)", ".3f"), ("vos_mv", "vos (mV)", ".3f"), ("out_low_v", "out low (V)", ".3f"),
    ("out_high_v", "out high (V)", ".3f"), ("trim_step_uv", "trim step (uV)", ".1f"),
]

# the channel's steps with the transistors and with the model
MODEL_CHECK_COLUMNS = [
    ("settle_transistors_ns", "rise, transistors (ns)", ".1f"), ("settle_model_ns", "rise, model (ns)", ".1f"),
    ("settle_err_pct", "error (%)", ".2f"), ("fall_settle_transistors_ns", "fall, transistors (ns)", ".1f"),
    ("fall_settle_model_ns", "fall, model (ns)", ".1f"), ("fall_settle_err_pct", "error (%)", ".2f"),
    ("undershoot_mv", "undershoot, transistors (mV)", ".2f"),
    ("model_undershoot_mv", "undershoot, model (mV)", ".2f"),
]


def render_model(folder, label, configuration="grovix"):
    corners, _ = load(ROOT / "signoff" / f"{configuration}.toml")
    runs = folder / configuration / "spec" / MODEL_BENCH
    lines = [f".. Generated by doc/datasheet_table.py from {label}. Rerun the script, do not edit.", ""]
    for columns in (MODEL_COLUMNS, MODEL_CHECK_COLUMNS):
        table = []
        for corner in corners:
            figures = run_figures(runs / corner)
            missing = [name for name, _, _ in columns if name not in figures]
            if missing:
                raise TableError(f"the model run at {corner} printed no {', '.join(missing)}")
            table.append([corner] + [format(figures[name], style) for name, _, style in columns])
        lines += simple_table(["corner"] + [heading for _, heading, _ in columns], table)
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_table.py", description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "signoff",
                        help="the folder that holds one sign-off run folder a configuration")
    parser.add_argument("--label", required=True,
                        help="the run, as the table's comment names it (for example the commit)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--model-output", type=Path, default=MODEL_OUTPUT)
    options = parser.parse_args(arguments)

    try:
        text = render(options.folder, options.label)
        model = render_model(options.folder, options.label)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    options.model_output.write_text(model)
    print(f"datasheet_table: wrote {options.output} and {options.model_output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
