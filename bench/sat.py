#!/usr/bin/env python3
"""Least saturation margin of the OTA's signal-path devices over the input range."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import LEVELS, BenchError, run_deck, run_settings, write_spiceinit
from measure.raw import RawError, read_plot
from measure.saturation import (SWITCH_NETS, MarginError, NetlistError, instance_nets, least_margin,
                                match_flat, parse_subcircuit, read_subcircuit, signal_devices,
                                vector_name)

SWEEP_START = 0.5
HEADROOM = 1.4
SWEEP_STEP = 0.01


def sweep_points(vdd):
    stop = vdd - HEADROOM
    if stop <= SWEEP_START:
        raise BenchError(f"a supply of {vdd} V leaves no input range")
    return SWEEP_START, stop, round((stop - SWEEP_START) / SWEEP_STEP) + 1


def network():
    """The whole channel at DC, input 0 selected, the other pads parked at 1 V."""
    lines = ["Vsup vdd 0 {vdd}", "Vsrc src 0 1.0", "Rsrc src in0 1k", "Vrest rest 0 1.0"]
    lines += [f"Rin{index} rest in{index} 1k" for index in range(1, 8)]
    lines += [f"Cpad{index} in{index} 0 1p" for index in range(8)]
    lines += ["Vsel0 sel0 0 {vdd}"] + [f"Vsel{index} sel{index} 0 0" for index in range(1, 8)]
    lines += ["Ven en 0 {vdd}", "Vibsup ibsup 0 {vdd}", "Iib ibsup ibias 10u", "Cload out 0 5p"]
    pins = [f"in{index}" for index in range(8)] + [f"sel{index}" for index in range(8)]
    # buffering (byp low) at trim code 0
    lines.append(f"Xdut {' '.join(pins)} en 0 {' '.join(['0'] * 7)} ibias out vdd 0 grovix")
    return lines


def write_deck(folder, header, netlist, root, vdd, path, devices):
    start, stop, _ = sweep_points(vdd)
    lines = [f"* Grovix OTA saturation margin, inputs {start:g} V to {stop:.4g} V",
             f'.include "{header}"', f'.include "{netlist}"']
    # A level that the netlist already holds, such as the extracted grovix_core, stays
    # out, because ngspice keeps the first of two definitions and only warns.
    held = netlist.read_text()
    for level in LEVELS:
        file = root / level
        if not file.is_file():
            raise BenchError(f"{file} is missing")
        if re.search(rf"^\s*\.subckt\s+{re.escape(file.stem)}\s", held, re.IGNORECASE | re.MULTILINE):
            continue
        lines.append(f'.include "{file}"')
    lines += ["", *network(), "", ".control", "save v(src)"]
    for device in devices:
        lines.append(f"save {vector_name(path, device, 'vds')} {vector_name(path, device, 'vdss')}")
    lines += [f"dc Vsrc {start:g} {stop:.4g} {SWEEP_STEP:g}", "write sat.raw", ".endc", ".end"]
    (folder / "sat.sp").write_text("\n".join(lines) + "\n")


def measure(folder, vdd, path, devices):
    plot = read_plot(folder / "sat.raw", "v(src)")
    source = plot["v(src)"]
    start, stop, count = sweep_points(vdd)
    if plot.points != count or abs(source[0] - start) > 1e-6 or abs(source[-1] - stop) > 1e-6:
        raise BenchError(f"sat.raw holds {plot.points} points from {source[0]:.4g} V to {source[-1]:.4g} V, "
                         f"expected {count} from {start:g} V to {stop:.4g} V")
    vds = {device.name: plot[vector_name(path, device, "vds")] for device in devices}
    vdss = {device.name: plot[vector_name(path, device, "vdss")] for device in devices}
    worst = least_margin(vds, vdss)
    return worst, source[worst.index], vds[worst.device][worst.index], vdss[worst.device][worst.index]


def judged_devices(root, netlist, options, switch_nets):
    """The signal-path devices and the instance path that reaches them.

    An extracted cell is flat and renumbered, so there the devices are found by their
    terminal nets, taken from the subcircuit's own schematic.
    """
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None

    path = options.path.lower()
    if re.search(rf"^\s*\.subckt\s+{re.escape(options.subckt)}\s", text, re.IGNORECASE | re.MULTILINE):
        devices = signal_devices(parse_subcircuit(text, options.subckt).devices, switch_nets)
    else:
        parent, instance = path.rsplit(".", 1)
        schematic = read_subcircuit(root / "spice" / f"{options.subckt}.spice", options.subckt)
        cell = root / "spice" / f"{options.cell}.spice"
        try:
            pins = instance_nets(cell.read_text(), options.cell, instance)
        except OSError as error:
            raise BenchError(f"cannot read {cell}: {error.strerror}") from None
        flat = parse_subcircuit(text, options.cell)
        reference = signal_devices(schematic.devices, switch_nets)
        devices = signal_devices(match_flat(reference, flat.devices, schematic.ports, pins, f"{instance}_"),
                                 switch_nets)
        path = parent
    if not devices:
        raise BenchError(f"{options.subckt} has no signal-path MOS devices")
    return devices, path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 bench/sat.py",
                                     description="Least vds minus vdsat of the OTA's signal-path devices.")
    parser.add_argument("--subckt", default="grovix_ota", help="subcircuit whose devices are judged")
    parser.add_argument("--path", default="xdut.xcore.xota", help="its instance path in the bench")
    parser.add_argument("--cell", default="grovix_core",
                        help="the drawn cell that holds the subcircuit, flat once extracted")
    parser.add_argument("--switch-nets", default=",".join(SWITCH_NETS),
                        help="comma-separated gate nets of power-down switches, which are left out")
    options = parser.parse_args(arguments)

    root = Path.cwd()
    try:
        header, netlist, folder, vdd = run_settings()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        switch_nets = [net.strip() for net in options.switch_nets.split(",") if net.strip()]
        devices, path = judged_devices(root, netlist, options, switch_nets)

        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        write_deck(folder, header, netlist, root, vdd, path, devices)
        run_deck(folder, "sat")
        worst, source, drain, saturation = measure(folder, vdd, path, devices)
    except (BenchError, NetlistError, RawError, MarginError, ValueError) as error:
        print(f"sat: {error}", file=sys.stderr)
        return 1

    print(f"margin_mv = {worst.volts * 1e3:.6g}")
    print(f"devices = {len(devices)}")
    print(f"sat: at {corner} the least margin is in {worst.device} with the input at {source:.4g} V, "
          f"vds {drain:.4g} V against vdsat {saturation:.4g} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
