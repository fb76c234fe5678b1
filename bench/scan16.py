#!/usr/bin/env python3
"""Scan of grovix16: each pad selected in turn for 1 us, in decks of a few slots that run side by side."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import BenchError, fixture_lines, run_deck, run_settings, start_nodes, write_spiceinit
from measure.raw import RawError, read_plot
from measure.saturation import NetlistError, parse_subcircuit

CELL = "grovix16"
CHANNELS = 16
SLOTS = 4
SLOT = 1e-6
EDGE = 2e-9
LOW = 0.55
HIGH = 1.55
BAND = 0.01
SLOT_END = 0.995            # share of a slot where out is read
DIP_WINDOW = 100e-9


def pads():
    return [LOW + (HIGH - LOW) * channel / (CHANNELS - 1) for channel in range(CHANNELS)]


def select(channel, first, last):
    """The pwl of one select: high through its own slot, 2 ns edges at the slot's ends."""
    if channel < first or channel > last:
        return "0"
    start, end = (channel - first) * SLOT, (channel - first + 1) * SLOT
    points = []
    if channel > first:
        points += [(0, "0"), (start, "0"), (start + EDGE, "{vdd}")]
    else:
        points += [(0, "{vdd}")]
    if channel < last:
        points += [(end, "{vdd}"), (end + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def deck_lines(root, first, last, rename):
    levels = pads()
    lines = [f".param selected={first} selected_pad={levels[first]:.6f}"]
    lines += start_nodes(fixture_lines(root, "grovix16.inc"), rename)
    lines += [""] + [f"Vsrc{channel} src{channel} 0 {level:.6f}" for channel, level in enumerate(levels)]
    lines += [f"Vsel{channel} sel{channel} 0 {select(channel, first, last)}" for channel in range(CHANNELS)]
    lines += ["Ven en 0 {vdd}", "",
              ".control",
              "set filetype=binary",
              # as in the grovix scan: the solver shortens its step at every edge by itself
              f"tran 1n {(last - first + 1) * SLOT:.6g} 0 10n",
              "write scan.raw v(out)",
              ".endc"]
    return lines


def judge(raw, first, last):
    """Channels of the deck within BAND of their pad at the end of their slot, and the
    largest dip of out below its value at a channel change."""
    plot = read_plot(raw, "time")
    if "v(out)" not in plot:
        raise BenchError(f"{raw} holds no v(out)")
    time, out = plot["time"], plot["v(out)"]
    slots = last - first + 1
    if time[-1] < slots * SLOT * SLOT_END:
        raise BenchError(f"{raw} ends at {time[-1] * 1e6:.3f} us, before its last slot is read")
    levels = pads()
    passed = 0
    for slot in range(slots):
        end = float(np.interp((slot + SLOT_END) * SLOT, time, out))
        passed += abs(end - levels[first + slot]) < BAND
    dip = 0.0
    for slot in range(1, slots):
        edge = slot * SLOT
        window = out[(time >= edge) & (time <= edge + DIP_WINDOW)]
        if window.size == 0:
            raise BenchError(f"{raw} has no point within {DIP_WINDOW * 1e9:.0f} ns after the edge at {edge * 1e6:.0f} us")
        dip = max(dip, float(np.interp(edge, time, out)) - float(np.min(window)))
    return passed, dip


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's root")
    options = parser.parse_args(arguments)
    root = Path(options.root).resolve()

    try:
        header, netlist, folder, _ = run_settings()
        # An extracted grovix16 is flat: its inner net xmux.xch0.selb is named xmux_xch0_selb.
        flat = bool(parse_subcircuit(netlist.read_text(), CELL).devices)

        def rename(node):
            instance, _, inner = node.partition(".")
            return f"{instance}.{inner.replace('.', '_')}" if flat and inner else node

        decks = []
        for first in range(0, CHANNELS, SLOTS):
            last = min(first + SLOTS, CHANNELS) - 1
            place = folder / f"scan_{first}_{last}"
            place.mkdir(exist_ok=True)
            write_spiceinit(place)
            lines = [f"* Grovix16 scan: channels {first} to {last}", f'.include "{header}"', f'.include "{netlist}"']
            lines += deck_lines(root, first, last, rename) + [".end"]
            (place / "scan.sp").write_text("\n".join(lines) + "\n")
            decks.append((place, first, last))

        # one ngspice, with one thread, for each deck
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            runs = [pool.submit(run_deck, place, "scan") for place, _, _ in decks]
            for run in runs:
                run.result()

        total, dip = 0, 0.0
        for place, first, last in decks:
            passed, deck_dip = judge(place / "scan.raw", first, last)
            print(f"channels_ok_{first}_{last} = {passed}")
            total += passed
            dip = max(dip, deck_dip)
    except (BenchError, NetlistError, RawError, OSError) as error:
        print(f"scan16: {error}", file=sys.stderr)
        return 1

    print(f"channels_ok = {total}")
    print(f"dip_mv = {dip * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
