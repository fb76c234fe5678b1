#!/usr/bin/env python3
"""Plot the histogram of the offset mismatch samples of a signoff sim run, for the datasheet."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from crossings_tables import TableError, load  # noqa: E402

OUTPUT = ROOT / "doc" / "offset_histogram.png"
ROW = "offset"
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")


class PlotError(Exception):
    """The run is missing, incomplete or does not parse."""


def row_of(config, name=ROW):
    """The row's figure, limits and sample count from a configuration and what it includes."""
    try:
        row = load(config)[1][name]
    except TableError as error:
        raise PlotError(str(error)) from None
    except KeyError:
        raise PlotError(f"{config} has no row {name!r}") from None
    if not row.get("samples") or row.get("statistic") != "3sigma" or "." not in row["figure"]:
        raise PlotError(f"row {name!r} in {config} is not a mismatch row judged at three sigma")
    return row


def sample_values(folder, bench, figure, corner, count):
    """The figure of every sample run at a corner, in sample order."""
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise PlotError(f"{runs} does not exist")
    found = {}
    for run in runs.iterdir():
        match = SAMPLE.match(run.name)
        if run.is_dir() and match and match["corner"] == corner:
            found[int(match["index"])] = run
    if sorted(found) != list(range(1, count + 1)):
        raise PlotError(f"{runs} holds {len(found)} samples at {corner}, expected samples 1 to {count}")
    return [figure_of(found[index] / "run.log", figure) for index in sorted(found)]


def figure_of(log, figure):
    """The one value that a run printed under a name."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(figure)}\s*=", line)]
    if len(lines) != 1:
        raise PlotError(f"{log} prints {figure} {len(lines)} times, expected once")
    try:
        value = float(lines[0].partition("=")[2])
    except ValueError:
        raise PlotError(f"{log}: line does not parse: {lines[0]!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{log}: {figure} is not finite: {lines[0]!r}")
    return value


def statistics(values):
    """Mean, sample sigma and the mean minus and plus three sigma."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise PlotError(f"{len(values)} samples give no sigma")
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def check_recorded(folder, name, corner, count, low, high):
    """Compare mean minus and plus three sigma with the two values that signoff recorded.

    The logs print six digits, and signoff takes its statistics from the same
    printed values, so the two agree far closer than the tolerance.
    """
    path = folder / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    where = f"{corner}, 3sigma of {count} samples"
    try:
        recorded = sorted(float(record["value"]) for record in records
                          if record["row"] == name and record["where"] == where)
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path} does not parse") from None
    if len(recorded) != 2:
        raise PlotError(f"{path} holds {len(recorded)} values of {name} at {where!r}, expected 2")
    if not np.allclose(recorded, [low, high], rtol=0, atol=1e-4):
        raise PlotError(f"{path} records {recorded[0]:.4f} and {recorded[1]:.4f} for {name}, "
                        f"the logs give {low:.4f} and {high:.4f}")


def netlist_text(folder):
    netlists = folder / "netlists"
    if (netlists / "grovix_core.spice").is_file():
        return "extracted grovix_core"
    if (netlists / "grovix_core.schematic.spice").is_file():
        return "schematic grovix_core"
    raise PlotError(f"{netlists} holds no grovix_core netlist, so the run can't be described")


def panel(axes, values, limits, bin_width, edge_step, digits, xlabel):
    """A histogram of the samples with their mean, mean minus and plus three sigma and the
    row's limits, on an axis symmetric about zero that ends on a multiple of edge_step."""
    mean, _, low, high = statistics(values)
    reach = max([abs(value) for value in list(limits) + [low, high]] + list(np.abs(values))) * 1.15
    edge = np.ceil(reach / edge_step) * edge_step
    bins = np.arange(-edge, edge + bin_width / 2, bin_width)

    axes.hist(values, bins=bins, color="tab:blue", edgecolor="white", linewidth=0.5,
              label=f"{len(values)} samples")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.{digits}f} mV")
    axes.axvline(low, color="black", linestyle="--", linewidth=1.0,
                 label=f"mean \u2212 3\u03c3 {low:.{digits}f} mV")
    axes.axvline(high, color="black", linestyle=":", linewidth=1.2,
                 label=f"mean + 3\u03c3 {high:.{digits}f} mV")
    for number, limit in enumerate(limits):
        axes.axvspan(limit, np.sign(limit) * edge * 2, color="tab:red", alpha=0.15,
                     label=f"limit \u00b1{abs(limit):g} mV" if number == 0 else None)

    axes.set_xlim(-edge, edge)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_ylim(0, np.histogram(values, bins=bins)[0].max() * 1.6)
    axes.legend(fontsize=7, loc="upper right", framealpha=1)


def draw(values, row, description, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    limits = [row[key] for key in ("min", "max") if key in row]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    panel(axes, values, limits, 0.25, 1.0, 2, f"offset at 1.0 V ({row.get('unit', 'mV')})")
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": description})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_offset.py", description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim ... offset --samples N")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/grovix_schematic.toml",
                        help="the configuration that the run used, for its row and the PNG's metadata")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)

    try:
        row = row_of(ROOT / options.config)
        bench, figure = row["figure"].split(".")
        values = sample_values(options.folder, bench, figure, options.corner, row["samples"])
        mean, sigma, low, high = statistics(values)
        check_recorded(options.folder, ROW, options.corner, row["samples"], low, high)
        core = netlist_text(options.folder)
    except PlotError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    print(f"samples {len(values)}, mean {mean:.4f} mV, sigma {sigma:.4f} mV, "
          f"mean - 3 sigma {low:.4f} mV, mean + 3 sigma {high:.4f} mV")

    description = (f"Generated by doc/plot_offset.py from the run in {options.folder} "
                   f"({options.config}, bench {bench}, corner {options.corner}, "
                   f"{len(values)} mismatch samples, {core})")
    draw(values, row, description, options.output)
    print(f"plot_offset: wrote {options.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
