#!/usr/bin/env python3
"""Largest |Vgs|, |Vgd| and |Vds| of every MOS device of the channel, against the kit's rating."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import LEVELS, BenchError, run_deck, run_settings, write_spiceinit
from measure.raw import RawError, read_plot
from measure.saturation import MODELS, NetlistError, logical_lines

# thick-oxide rating of sg13_hv_nmos and sg13_hv_pmos
RATING = 3.3

# Kit cells that carry no gate. Any other cell that is neither a MOS device
# nor one of ours stops the bench, so a missing subcircuit can't drop its
# devices from the listing unseen.
PASSIVES = ("rppd", "rsil", "rhigh", "cparasitic", "cap_cmim", "pnpmpa")

TOP = "grovix"
PATH = "xdut"
SWEEP_START = 0.5
HEADROOM = 1.4
SWEEP_STEP = 0.01
OVERDRIVE = 0.5
OVERDRIVE_STEP = 0.05
INJECTION = 2.5e-3
INJECTION_STEP = 0.25e-3
MINUTES = 10

# the nets on grovix's ports, in their order
TOP_NETS = ([f"in{index}" for index in range(8)] + [f"sel{index}" for index in range(8)] + ["en", "byp"]
            + [f"trim{bit}" for bit in range(7)] + ["ibias", "out", "vdd", "0"])

STATES = ("enabled", "disabled", "overdrive", "injection", "bypass", "trim")
QUANTITIES = ("vgs", "vgd", "vds")


@dataclass
class Instance:
    name: str
    nodes: list
    target: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Case:
    """One dc sweep of one source, the other sources held."""
    name: str
    state: str
    enable: str
    hold_out: bool
    fixed: dict
    sweep: str
    start: float
    stop: float
    step: float
    ends_only: bool
    bypass: bool = False
    code: int = 0           # trim code, -63 to 63


# netlist

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None

        current = None
        for line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).lower().split()
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                if words[1] in subcircuits:
                    raise NetlistError(f"subcircuit {words[1]} is defined twice")
                current = subcircuits[words[1]] = Subcircuit(words[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                current = None
            elif current is not None and keyword[0] in "xm":
                positional = [word for word in words if "=" not in word]
                current.instances.append(Instance(positional[0], positional[1:-1], positional[-1]))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} is not closed by .ends")
    return subcircuits


def flatten(subcircuits, name, path, nets, found=None):
    """Every MOS device below an instance, with its terminals as ngspice names the nets."""
    found = [] if found is None else found
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not defined")
    cell = subcircuits[name]
    if len(nets) != len(cell.ports):
        raise NetlistError(f"{path} connects {len(nets)} nets to {name}, which has {len(cell.ports)} ports")
    outside = dict(zip(cell.ports, nets))

    def net(node):
        if node in outside:
            return outside[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}"

    for instance in cell.instances:
        terminals = [net(node) for node in instance.nodes]
        where = f"{path}.{instance.name}"
        if instance.target in MODELS:
            if len(terminals) != 4:
                raise NetlistError(f"{where} has {len(terminals)} terminals, a MOS device needs four")
            found.append(Transistor(where, instance.target, *terminals))
        elif instance.target in subcircuits:
            flatten(subcircuits, instance.target, where, terminals, found)
        elif instance.target not in PASSIVES:
            raise NetlistError(f"{where} instantiates {instance.target}, which is neither "
                               f"a MOS device, a kit passive nor a subcircuit of the netlist")
    return found


# bench

def network(case, vdd):
    lines = ["Vsup vdd 0 {vdd}", f"Vsrc src0 0 {case.fixed['src0']:g}", "Rsrc0 src0 in0 1k"]
    if case.sweep == "Iinj":
        lines.append("Iinj 0 in1 0")
    else:
        lines += [f"Vpad1 src1 0 {case.fixed['src1']:g}", "Rsrc1 src1 in1 1k"]
    lines.append(f"Vrest rest 0 {case.fixed['rest']:g}")
    lines += [f"Rsrc{index} rest in{index} 1k" for index in range(2, 8)]
    lines += [f"Cpad{index} in{index} 0 1p" for index in range(8)]
    lines += ["Vsel0 sel0 0 {vdd}"] + [f"Vsel{index} sel{index} 0 0" for index in range(1, 8)]
    lines += [f"Ven en 0 {case.enable}", "Vibsup ibsup 0 {vdd}", "Iib ibsup ibias 10u", "Cload out 0 5p"]
    if case.hold_out:
        lines.append("Vhold out 0 0")
    lines.append(f"Vbyp byp 0 {'{vdd}' if case.bypass else 0}")
    # trim6 is the sign, high for a negative code
    bits = [(abs(case.code) >> bit) & 1 for bit in range(6)] + [int(case.code < 0)]
    lines += [f"Vtrim{bit} trim{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(bits)]
    lines.append(f"{PATH} {' '.join(TOP_NETS[:-1])} 0 {TOP}")
    return lines


def cases(vdd):
    top = round(vdd - HEADROOM, 6)
    high = round(vdd + OVERDRIVE, 6)
    range_sweep = dict(sweep="Vsrc", start=SWEEP_START, stop=top, step=SWEEP_STEP, ends_only=False)
    rail_sweep = dict(sweep="Vsrc", start=0.0, stop=round(vdd, 6), step=SWEEP_STEP, ends_only=False, bypass=True)
    return [
        # off pads at either end of the range while the selected pad sweeps it
        Case("enabled_low", "enabled", "{vdd}", False,
             {"src0": 1.0, "src1": SWEEP_START, "rest": SWEEP_START}, **range_sweep),
        Case("enabled_high", "enabled", "{vdd}", False, {"src0": 1.0, "src1": top, "rest": top}, **range_sweep),
        Case("disabled", "disabled", "0", True, {"src0": 1.0, "src1": 1.0, "rest": 1.0}, **range_sweep),

        # Pad 1 is swept from one overdrive level to the other so that each
        # end has a converged neighbour, and only the two ends are listed.
        Case("overdrive", "overdrive", "{vdd}", False, {"src0": 1.0, "src1": 1.0, "rest": 1.0},
             sweep="Vpad1", start=-OVERDRIVE, stop=high, step=OVERDRIVE_STEP, ends_only=True),

        # the same for a current source at pad 1, out of the pad and into it
        Case("injection", "injection", "{vdd}", False, {"src0": 1.0, "rest": 1.0},
             sweep="Iinj", start=-INJECTION, stop=INJECTION, step=INJECTION_STEP, ends_only=True),

        # bypass with en high: channel 0 from 0 V to VDD, the off pads at either rail
        Case("bypass_low", "bypass", "{vdd}", False, {"src0": 1.0, "src1": 0.0, "rest": 0.0}, **rail_sweep),
        Case("bypass_high", "bypass", "{vdd}", False, {"src0": 1.0, "src1": round(vdd, 6), "rest": round(vdd, 6)},
             **rail_sweep),

        # the trim at its two end codes, buffering over the range
        Case("trim_up", "trim", "{vdd}", False, {"src0": 1.0, "src1": SWEEP_START, "rest": SWEEP_START},
             **range_sweep, code=63),
        Case("trim_down", "trim", "{vdd}", False, {"src0": 1.0, "src1": top, "rest": top}, **range_sweep, code=-63),
    ]


def sweep_node(case):
    return {"Vsrc": "src0", "Vpad1": "src1", "Iinj": "in1"}[case.sweep]


def scale(case):
    """The vector that holds the swept value."""
    return "i(i-sweep)" if case.sweep == "Iinj" else f"v({sweep_node(case)})"


def write_deck(folder, header, netlist, root, levels, case, vdd, nets):
    lines = [f"* Grovix voltage listing, {case.name}", f'.include "{header}"', f'.include "{netlist}"']
    for level in levels:
        file = root / level
        if not file.is_file():
            raise BenchError(f"{file} is missing")
        lines.append(f'.include "{file}"')
    lines += ["", *network(case, vdd), "", ".control"]
    saved = sorted(set(nets) | {sweep_node(case)})
    for start in range(0, len(saved), 20):
        lines.append("save " + " ".join(f"v({net})" for net in saved[start:start + 20]))
    lines += [f"dc {case.sweep} {case.start:g} {case.stop:g} {case.step:g}",
              f"write {case.name}.raw", ".endc", ".end"]
    (folder / f"{case.name}.sp").write_text("\n".join(lines) + "\n")


def simulate(folder, case):
    run_deck(folder, case.name, MINUTES)


def largest(folder, case, transistors):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the kept points of one case."""
    plot = read_plot(folder / f"{case.name}.raw", scale(case))
    swept = plot[scale(case)]
    count = round((case.stop - case.start) / case.step) + 1
    if plot.points != count or abs(swept[0] - case.start) > 1e-6 or abs(swept[-1] - case.stop) > 1e-6:
        raise BenchError(f"{case.name}.raw holds {plot.points} points from {swept[0]:.4g} to "
                         f"{swept[-1]:.4g}, expected {count} from {case.start:g} to {case.stop:g}")
    keep = [0, -1] if case.ends_only else slice(None)

    def voltage(net):
        if net == "0":
            return np.zeros(len(swept[keep]))
        values = np.asarray(plot[f"v({net})"], dtype=float)[keep]
        if not np.all(np.isfinite(values)):
            raise BenchError(f"v({net}) in {case.name}.raw holds a value that is not finite")
        return values

    result = {}
    for device in transistors:
        gate, drain, source = voltage(device.gate), voltage(device.drain), voltage(device.source)
        result[device.name] = {"vgs": float(np.max(np.abs(gate - source))),
                               "vgd": float(np.max(np.abs(gate - drain))),
                               "vds": float(np.max(np.abs(drain - source)))}
    return result


# report

def cell(value):
    text = f"{value:.3f}"
    return f"**{text}**" if value > RATING else text


def write_table(folder, transistors, worst, corner, vdd, temp):
    short = {device.name: device.name.removeprefix(f"{PATH}.") for device in transistors}
    lines = [f"# Grovix voltage listing at {corner} (VDD {vdd:g} V, {temp} C)", "",
             f"Every value is the largest magnitude in volts. Values above the kit's {RATING:g} V "
             "rating of the thick-oxide devices are in bold.", "",
             "| state | condition |", "|---|---|",
             f"| enabled | en high, channel 0 swept from {SWEEP_START:g} V to VDD-{HEADROOM:g} V, "
             "the off pads at either end of that range |",
             "| disabled | en low, out held at 0 V, channel 0 swept over the same range, off pads at 1.0 V |",
             f"| overdrive | en high, channel 0 at 1.0 V, off pad 1 driven through 1 kOhm to "
             f"-{OVERDRIVE:g} V and to VDD+{OVERDRIVE:g} V |",
             f"| injection | en high, channel 0 at 1.0 V, {INJECTION * 1e3:g} mA drawn out of off pad 1 "
             "and pushed into it by a current source |",
             "| bypass | byp and en high, channel 0 swept from 0 V to VDD, the off pads at 0 V and at VDD |",
             f"| trim | en high, trim code 63 with the off pads at {SWEEP_START:g} V and code -63 with them at "
             f"VDD-{HEADROOM:g} V, channel 0 swept as in enabled |", ""]
    heading = ["device", "model"] + [f"{state} {quantity}" for state in STATES for quantity in QUANTITIES]
    lines += ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for device in transistors:
        values = [cell(worst[state][device.name][quantity]) for state in STATES for quantity in QUANTITIES]
        lines.append(f"| {short[device.name]} | {device.model} | " + " | ".join(values) + " |")
    (folder / "listing.md").write_text("\n".join(lines) + "\n")

    rows = ["device,model,state,vgs_v,vgd_v,vds_v"]
    for device in transistors:
        for state in STATES:
            values = worst[state][device.name]
            rows.append(f"{short[device.name]},{device.model},{state},"
                        + ",".join(f"{values[quantity]:.4f}" for quantity in QUANTITIES))
    (folder / "listing.csv").write_text("\n".join(rows) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 bench/listing.py",
                                     description="Largest terminal voltages of every MOS device of the channel.")
    parser.parse_args(arguments)

    root = Path.cwd()
    try:
        header, netlist, folder, vdd = run_settings()
        temp = os.environ.get("SIGNOFF_TEMP", "unknown")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        subcircuits = read_subcircuits([netlist])
        levels = [level for level in LEVELS if Path(level).stem not in subcircuits]
        subcircuits.update(read_subcircuits([root / level for level in levels]))
        if TOP not in subcircuits:
            raise BenchError(f"no subcircuit {TOP} in the netlist or in {', '.join(LEVELS)}")
        ports = subcircuits[TOP].ports
        if len(ports) != len(TOP_NETS):
            raise BenchError(f"{TOP} has {len(ports)} ports, the bench connects {len(TOP_NETS)}")
        transistors = flatten(subcircuits, TOP, PATH, TOP_NETS)
        if not transistors:
            raise BenchError(f"{TOP} holds no MOS devices")
        nets = {net for device in transistors for net in (device.drain, device.gate, device.source)} - {"0"}

        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        worst = {state: {} for state in STATES}
        for case in cases(vdd):
            write_deck(folder, header, netlist, root, levels, case, vdd, nets)
            simulate(folder, case)
            for name, values in largest(folder, case, transistors).items():
                held = worst[case.state].setdefault(name, dict.fromkeys(QUANTITIES, 0.0))
                for quantity in QUANTITIES:
                    held[quantity] = max(held[quantity], values[quantity])
        write_table(folder, transistors, worst, corner, vdd, temp)
    except (BenchError, NetlistError, RawError, ValueError) as error:
        print(f"listing: {error}", file=sys.stderr)
        return 1

    over = [device.name for device in transistors
            if any(worst[state][device.name][quantity] > RATING for state in STATES for quantity in QUANTITIES)]
    print(f"devices = {len(transistors)}")
    print(f"over_rating = {len(over)}")
    for quantity in QUANTITIES:
        value = max(worst[state][device.name][quantity] for state in STATES for device in transistors)
        print(f"{quantity}_max_v = {value:.6g}")
    print(f"listing: table in {folder / 'listing.md'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
