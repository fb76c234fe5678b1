#!/usr/bin/env python3
"""Plot the follower loop gain that bench/ota_ac.sp writes, for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.raw import RawError, read_plot  # noqa: E402

OUTPUT = ROOT / "doc" / "loop_gain.png"
BENCH = "ota_ac"
INPUTS = {"low": "0.5 V", "mid": "1.0 V", "top": "VDD-1.4 V"}


class PlotError(Exception):
    """The run is missing or its data can't be plotted as it stands."""


def loop_data(path):
    """Frequency and, for each input, the loop gain in dB and its phase in degrees."""
    try:
        plot = read_plot(path)
        frequency = plot["frequency"]
        columns = {label: (plot[f"db{key}"], plot[f"ph{key}"]) for key, label in INPUTS.items()}
    except RawError as error:
        raise PlotError(str(error)) from None

    if plot.name != "AC Analysis":
        raise PlotError(f"{path} holds a plot {plot.name!r}, not an ac analysis")

    # db() and cph() are real, but ngspice stores them as complex in a
    # complex plot, so a nonzero imaginary part means a wrong vector.
    def real(values, name):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise PlotError(f"{path}: {name} is complex, expected a real dB or degree vector")
            values = values.real
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: {name} holds a value that is not finite")
        return values.astype(float)

    frequency = real(frequency, "frequency")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not a rising sweep of positive values")
    loops = {}
    for key, label in INPUTS.items():
        db, phase = columns[label]
        loops[label] = (real(db, f"db{key}"), real(phase, f"ph{key}"))
    return frequency, loops


def crossing(frequency, db, phase):
    """Unity-gain frequency and phase margin at the first fall through 0 dB.

    Both are interpolated linearly in frequency, as ngspice's meas does, so
    they match the figures that the bench prints.
    """
    falls = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if db[0] <= 0 or not len(falls):
        raise PlotError("the loop gain does not fall through 0 dB inside the sweep")
    index = falls[0]
    share = db[index] / (db[index] - db[index + 1])
    unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    phase_there = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, 180 + phase_there


def figures(frequency, loops):
    """DC gain, unity-gain frequency and phase margin of each input."""
    results = {}
    for label, (db, phase) in loops.items():
        try:
            results[label] = (db[0], *crossing(frequency, db, phase))
        except PlotError as error:
            raise PlotError(f"input {label}: {error}") from None
    return results


def worst(results):
    """The input with the least phase margin, ties going to the first label in sort order."""
    if not results:
        raise PlotError("no input to choose from")
    return min(results, key=lambda label: (results[label][2], label))


def run_text(folder, corner):
    """Where the data came from, for the PNG's metadata."""
    netlists = folder / "netlists"
    if (netlists / "grovix_core.spice").is_file():
        core = "extracted grovix_core"
    elif (netlists / "grovix_core.schematic.spice").is_file():
        core = "schematic grovix_core"
    else:
        raise PlotError(f"{netlists} holds no grovix_core netlist, so the run can't be described")
    return f"bench {BENCH}, corner {corner}, {core}"


def draw(frequency, loops, results, description, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for label, (db, degrees) in loops.items():
        magnitude.semilogx(frequency, db, label=label, linewidth=1.2)
        phase.semilogx(frequency, degrees, linewidth=1.2)

    # worst input
    label = worst(results)
    gain, unity, margin = results[label]
    for axes in (magnitude, phase):
        axes.axvline(unity, color="0.4", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.plot([unity], [margin - 180], "o", color="black", markersize=4)
    phase.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                   arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    phase.text(unity / 1.3, -180 + margin / 2, f"PM {margin:.1f} deg at {label}",
               ha="right", va="center", fontsize=8)
    magnitude.text(unity * 1.3, 10, f"{unity / 1e6:.1f} MHz", fontsize=8)

    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    lowest = min(degrees.min() for _, degrees in loops.values())
    phase.set_ylim(min(-200, 45 * np.floor(lowest / 45)), 10)
    phase.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(45))
    magnitude.legend(title="input", fontsize=7, title_fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": description})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_loop.py", description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim ... ota_ac")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--config", default="signoff/grovix.toml",
                        help="the configuration that the run used, for the PNG's metadata")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)

    path = options.folder / "spec" / BENCH / options.corner / f"{BENCH}.raw"
    try:
        frequency, loops = loop_data(path)
        results = figures(frequency, loops)
        source = run_text(options.folder, options.corner)
    except PlotError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    for label, (gain, unity, margin) in results.items():
        print(f"input {label}: gain {gain:.2f} dB, ugb {unity / 1e6:.3f} MHz, pm {margin:.2f} deg")
    label = worst(results)
    print(f"worst input {label}: pm {results[label][2]:.2f} deg at {results[label][1] / 1e6:.3f} MHz")

    description = (f"Generated by doc/plot_loop.py from the run in {options.folder} "
                   f"({options.config}, {source})")
    draw(frequency, loops, results, description, options.output)
    print(f"plot_loop: wrote {options.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
