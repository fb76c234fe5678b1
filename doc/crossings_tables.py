#!/usr/bin/env python3
"""Render the result tables of the crossings note from the runs of make crossings and make mismatch."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "bench" / "extra.toml"
OUTPUT = {"crossings": ROOT / "doc" / "crossings_table.rst", "mismatch": ROOT / "doc" / "mismatch_table.rst"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
SEED = re.compile(r"\bseed\s*=\s*(\d+)", re.IGNORECASE)
WHERE = re.compile(r"\s*([^\s,]+)[\s,]*(.*)")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")


class TableError(Exception):
    """A run is missing or incomplete, so its table would mislead."""


def load(path, seen=None):
    """Corners and rows of a configuration with everything it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        raise TableError(f"{path} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    corners, rows = {}, {}
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            included_corners, included_rows = load(ROOT / name, seen)
            corners.update(included_corners)
            rows.update(included_rows)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = " and ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    return text + (" (stretch)" if row.get("stretch") else "")


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def passives(corner):
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(f"{key} {corner.get(key, 'typ')}"
                                                        for key in ("res", "cap", "hbt"))


def simple_table(header, lines):
    """An reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(str(line[index])) for line in [header] + lines) for index in range(len(header))]
    border = " ".join("=" * width for width in widths)

    def text(line):
        return " ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [border, text(header), border] + [text(line) for line in lines] + [border, ""]


# crossings

def netlist_text(folder):
    """Which cells ran as schematics and which as extracted layouts."""
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise TableError(f"{folder / 'netlists'} holds no netlists")
    schematic = [file.name.split(".")[0] for file in files if file.name.endswith(".schematic.spice")]
    extracted = [file.name.split(".")[0] for file in files if not file.name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} ran as {'its' if len(extracted) == 1 else 'their'} extracted layout")
    if schematic:
        parts.append(f"{', '.join(schematic)} as schematics")
    return "In these runs " + " and ".join(parts) + "."


def corner_of(folder_name, corners):
    """The corner of a run folder, which a row's at setting lengthens (leak runs in tt_temp_85)."""
    found = [name for name in corners if folder_name == name or folder_name.startswith(f"{name}_")]
    if not found:
        raise TableError(f"run folder {folder_name} belongs to no corner")
    return max(found, key=len)


def crossings(folder, corners, rows):
    spec = folder / "spec"
    path = spec / "values.csv"
    try:
        with path.open(newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not records or not {"row", "where", "value", "netlist"} <= set(records[0]):
        raise TableError(f"{path} holds no results")

    # Every bench folder and corner that ran must give each of its rows a value.
    benches = sorted(entry.name for entry in spec.iterdir() if entry.is_dir())
    folders = {entry.name for bench in benches for entry in (spec / bench).iterdir() if entry.is_dir()}
    ran = sorted({corner_of(name, corners) for name in folders}, key=list(corners).index)
    if not ran:
        raise TableError(f"{spec} holds no runs")
    judged = [name for name, row in rows.items()
              if row["figure"].split(".")[0] in benches and not row.get("samples")]

    # A row taken at several settings has a value for each at every corner,
    # and its cell shows the worst of them.
    values, notes = {}, {}
    for record in records:
        corner, note = WHERE.match(record["where"]).groups()
        if corner not in corners:
            raise TableError(f"{path}: row {record['row']} is at {corner!r}, which no configuration defines")
        values.setdefault((record["row"], corner), []).append((note, float(record["value"])))
        if note.strip():
            notes.setdefault(record["row"], set()).add(note.strip())

    lines = [".. Generated by doc/crossings_tables.py from build/crossings. Rerun the script, "
             "do not edit.", ""]
    lines += simple_table(["corner", "process", "VDD", "temperature", "passives"],
                        [[name, corners[name]["process"], f"{corners[name]['vdd']:.1f} V",
                          f"{corners[name]['temp']:g} C", passives(corners[name])] for name in ran])

    table, missed, unmeasured, unrecorded = [], [], {}, {}
    for name in judged:
        row = rows[name]
        bench, figure = row["figure"].split(".")
        cells = [name, f"``{row['figure']}``", limit_text(row)]
        for corner in ran:
            found = values.get((name, corner), [])
            value = None
            if found and all(math.isfinite(item[1]) for item in found):
                value = worst_sample(found, row)[1]
            if value is None:
                printed = [run_figures(spec / bench / folder).get(figure) for folder in folders
                           if (spec / bench / folder).is_dir() and corner_of(folder, corners) == corner]
                printed = [value for value in printed if value is not None and math.isfinite(value)]
                if printed:
                    cells.append(f"*{number(printed[0])}*")
                    unrecorded.setdefault(name, []).append(corner)
                else:
                    cells.append("**none**")
                    unmeasured.setdefault(name, []).append(corner)
            elif misses(row, value):
                cells.append(f"**{number(value)}**")
                missed.append(f"{name} at {corner} ({number(value)} {row.get('unit', '')})".replace(" )", ")"))
            else:
                cells.append(number(value))
        table.append(cells)
    lines += simple_table(["row", "figure", "limit"] + ran, table)

    lines.append(f"Bold values miss their row. {netlist_text(folder)}")
    if unrecorded:
        lines.append("Values in italics were printed by the bench but not recorded by signoff, which "
                     "records no value of a row when one of its runs fails or its figure is refused. "
                     "They are not judged.")
    for name, texts in notes.items():
        lines.append(f"The row {name} is taken at {', '.join(sorted(texts))} at every corner.")
    lines.append("")
    lines.append("Missed rows: " + (", ".join(missed) if missed else "none") + ".")

    def places(table):
        return [f"{name} at {'every corner' if len(where) == len(ran) else ', '.join(where)}"
                for name, where in table.items()]

    if unrecorded:
        lines += ["", "Not recorded by signoff: " + "; ".join(places(unrecorded)) + "."]
    lines += ["", "Not measured: " + ("; ".join(places(unmeasured)) if unmeasured else "none") + "."]
    return lines + [""], bool(missed or unmeasured or unrecorded)


def run_figures(folder):
    """Figures that a bench printed in one run folder."""
    text = ""
    for log in ("run.log", "command.log", "post.log"):
        if (folder / log).is_file():
            text += (folder / log).read_text(errors="replace") + "\n"
    return {name: float(value) for name, value in FIGURE.findall(text)}


# mismatch

def sample_seed(folder):
    for name in ("run.sp", "header.spice"):
        if (folder / name).is_file() and (found := SEED.search((folder / name).read_text(errors="replace"))):
            return int(found[1])
    raise TableError(f"no seed in {folder}")


def worst_sample(samples, row):
    """The sample nearest to, or furthest past, a limit of the row."""
    def room(item):
        value = item[1]
        return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)
    return min(samples, key=room)


def mismatch(folder, corners, rows):
    sampled = {name: row for name, row in rows.items() if row.get("samples")}
    lines = [".. Generated by doc/crossings_tables.py from build/mismatch. Rerun the script, "
             "do not edit.", ""]
    table, failed = [], False
    runs = sorted(folder.glob("*/spec/*/*_sample_*"))
    if not runs:
        raise TableError(f"{folder} holds no mismatch samples")

    groups = {}
    for run in runs:
        match = SAMPLE.match(run.name)
        if not match:
            continue
        groups.setdefault((run.parent.name, match["corner"]), []).append(run)

    for (bench, corner), group in sorted(groups.items()):
        for name, row in sampled.items():
            bench_name, figure = row["figure"].split(".")
            if bench_name != bench:
                continue
            samples = []
            for run in group:
                figures = run_figures(run)
                if figure not in figures or not math.isfinite(figures[figure]):
                    raise TableError(f"{run} printed no {figure}")
                samples.append((sample_seed(run), figures[figure]))
            if len(samples) != row["samples"]:
                raise TableError(f"{bench} at {corner} holds {len(samples)} samples, the row {name} "
                                 f"asks for {row['samples']}")

            values = np.array([value for _, value in samples])
            mean, sigma = values.mean(), values.std(ddof=1)
            seed, worst = worst_sample(samples, row)
            if row.get("statistic") == "3sigma":
                judged = [mean - 3 * sigma, mean + 3 * sigma]
                result = "met" if not any(misses(row, value) for value in judged) else "**missed**"
                spread = f"{number(judged[0])} to {number(judged[1])}"
            else:
                result = "met" if not any(misses(row, value) for value in values) else "**missed**"
                spread = "every sample"
            failed |= result != "met"
            table.append([name, corner, str(len(samples)), row.get("unit", ""), number(mean), number(sigma),
                          spread, f"{number(worst)} (seed {seed})", limit_text(row), result])

    if not table:
        raise TableError(f"{folder} holds no samples of a row with samples")
    lines += simple_table(["row", "corner", "samples", "unit", "mean", "sigma", "judged", "worst sample",
                         "limit", "result"], table)
    lines.append("The judged column is the mean plus and minus three sigma for a row held to that "
                 "statistic, and every sample otherwise.")
    return lines + [""], failed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/crossings_tables.py", description=__doc__)
    parser.add_argument("kind", choices=sorted(OUTPUT))
    parser.add_argument("folder", type=Path, help="the --out folder of the runs")
    options = parser.parse_args(arguments)

    try:
        corners, rows = load(CONFIG)
        render = crossings if options.kind == "crossings" else mismatch
        lines, failed = render(options.folder, corners, rows)
    except (TableError, KeyError, ValueError) as error:
        print(f"crossings_tables: {error}", file=sys.stderr)
        return 1

    OUTPUT[options.kind].write_text("\n".join(lines).rstrip() + "\n")
    print(f"crossings_tables: wrote {OUTPUT[options.kind].relative_to(ROOT)}"
          + (", with rows missed or not measured" if failed else ""), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
