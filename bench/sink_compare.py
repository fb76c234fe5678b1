#!/usr/bin/env python3
"""OTA gain over the input level with our wide-swing sink and with a classic cascode sink."""

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import BenchError, run_deck, run_settings, write_spiceinit
from measure.loop_gain import LoopError, decibels, edges, index_of, least, read_sweep, write_table
from measure.raw import RawError
from measure.saturation import NetlistError, logical_lines, parse_subcircuit

LIMITS = Path("signoff/grovix.limits.toml")
GAIN_ROW = "gain"

SWEEP_START = 0.3
SWEEP_HEADROOM = 1.2
SWEEP_STEP = 0.025
USABLE_START = 0.5
USABLE_HEADROOM = 1.4
MIDDLE = 1.0
MINUTES = 20

# Branch currents of the operating point: XMpcn feeds the vcn branch 10 uA,
# each cascode carries its 50 uA source and each bottom device that plus half
# of the 100 uA tail.
BRANCH_CURRENT = 10e-6
CASCODE_CURRENT = 50e-6
BOTTOM_CURRENT = 100e-6

MIDDLE_NET = "vcnmid"
SINKS = {"ours": "grovix_core", "classic": "grovix_core_classic"}


@dataclass
class Size:
    width: float
    length: float
    fingers: int

    def __str__(self):
        return f"w={self.width * 1e6:.6g}u l={self.length * 1e6:.6g}u ng={self.fingers}"


def spice_number(text):
    """A SPICE value such as 300u, 1.5k or 4e-6, in SI units."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15}
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    value = float(found[1]) * scales.get(found[2], 1)
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{text!r} is not a positive size")
    return value


def scaled(device, current, target):
    """Same L and current density as a device, at the target current.

    The finger count keeps the fingers near the device's own finger width.
    """
    params = lowered(device)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{device.name} has no {key}")
    width, length = spice_number(params["w"]), spice_number(params["l"])
    fingers = int(spice_number(params.get("ng", "1")))
    new_width = width * target / current
    return Size(new_width, length, max(1, round(new_width / (width / fingers))))


def lowered(device):
    return {key.lower(): value for key, value in device.params.items()}


def pair(devices, left, right):
    if left not in devices or right not in devices:
        raise NetlistError(f"grovix_ota lacks {left} or {right}")
    if lowered(devices[left]) != lowered(devices[right]):
        raise NetlistError(f"{left} and {right} differ in size")
    return devices[left]


def stack_sizes(text):
    """Top and bottom diode of the classic vcn stack, from the OTA's own devices."""
    devices = {device.name.lower(): device for device in parse_subcircuit(text, "grovix_ota").devices}
    cascode = pair(devices, "xmcasl", "xmcasr")
    bottom = pair(devices, "xmbotl", "xmbotr")
    return scaled(cascode, CASCODE_CURRENT, BRANCH_CURRENT), scaled(bottom, BOTTOM_CURRENT, BRANCH_CURRENT)


def block(lines, name):
    """Logical lines of one top-level subcircuit, from .subckt to .ends."""
    depth, start = 0, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            depth += 1
            if depth == 1 and words[1].lower() == name:
                start = index
        elif words[0].lower() == ".ends":
            depth -= 1
            if depth == 0 and start is not None:
                return lines[start:index + 1]
    raise NetlistError(f"subcircuit {name} is not defined")


def renamed(lines, name):
    words = lines[0].split()
    return [" ".join([words[0], name, *words[2:]]), *lines[1:-1], f".ends {name}"]


def classic_copy(text):
    """grovix_bias and grovix_core renamed, with the vcn diode made a two-diode stack."""
    for name in ("grovix_bias", "grovix_core"):
        parse_subcircuit(text, name)
    top, bottom = stack_sizes(text)
    lines = logical_lines(text)

    bias = renamed(block(lines, "grovix_bias"), "grovix_bias_classic")
    if any(MIDDLE_NET in line.lower().split() for line in bias):
        raise NetlistError(f"grovix_bias already has a net {MIDDLE_NET}")
    diodes = [index for index, line in enumerate(bias) if line.split()[0].lower() == "xmdcn"]
    if len(diodes) != 1:
        raise NetlistError(f"grovix_bias holds {len(diodes)} devices named XMdcn, expected one")
    words = bias[diodes[0]].split()
    if len(words) < 6:
        raise NetlistError(f"XMdcn does not parse: {bias[diodes[0]]!r}")
    drain, gate, source, bulk, model = words[1:6]
    if drain.lower() != "vcn" or gate.lower() != "vcn" or model.lower() != "sg13_hv_nmos":
        raise NetlistError(f"XMdcn is not an NMOS diode on vcn: {bias[diodes[0]]!r}")
    bias[diodes[0]:diodes[0] + 1] = [
        f"XMdcnt {drain} {drain} {MIDDLE_NET} {bulk} {model} {top}",
        f"XMdcnb {MIDDLE_NET} {MIDDLE_NET} {source} {bulk} {model} {bottom}",
    ]

    core = renamed(block(lines, "grovix_core"), "grovix_core_classic")
    instances = [index for index, line in enumerate(core) if line.split()[-1].lower() == "grovix_bias"]
    if len(instances) != 1:
        raise NetlistError(f"grovix_core holds {len(instances)} instances of grovix_bias, expected one")
    words = core[instances[0]].split()
    core[instances[0]] = " ".join([*words[:-1], "grovix_bias_classic"])

    text = "\n".join(["* grovix_core with a classic two-diode vcn stack, for comparison only", "",
                      *bias, "", *core]) + "\n"
    return text, top, bottom


def gain_limit(root):
    try:
        rows = tomllib.loads((root / LIMITS).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {LIMITS}: {error}") from None
    found = [row for row in rows if row.get("name") == GAIN_ROW]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise BenchError(f"{LIMITS} has no single {GAIN_ROW} row with a min")
    return float(found[0]["min"])


def sweep_levels(vdd):
    """Input levels on a fixed grid, with the three levels of the gain row added."""
    stop = vdd - SWEEP_HEADROOM
    if stop <= USABLE_START:
        raise BenchError(f"a supply of {vdd} V leaves no input range")
    count = math.floor((stop - SWEEP_START) / SWEEP_STEP + 1e-6) + 1
    levels = {round(SWEEP_START + index * SWEEP_STEP, 6) for index in range(count)}
    levels |= {USABLE_START, MIDDLE, round(vdd - USABLE_HEADROOM, 6), round(stop, 6)}
    return sorted(levels)


def loops():
    """The four vectors of Tian's method for each sink."""
    return {sink: (f"v(inn{sink}v)", f"i(vp{sink}v)", f"v(inn{sink}i)", f"i(vp{sink}i)") for sink in SINKS}


def write_deck(folder, header, netlist, levels):
    lines = [f"* Grovix sink comparison, OTA loop gain with the input at {levels[0]:g} V to {levels[-1]:g} V",
             f'.include "{header}"', f'.include "{netlist}"', '.include "classic.spice"', ""]

    # same cut as the core_ac testbench
    for sink, cell in SINKS.items():
        lines += [f".subckt {sink}_cut src inn out vdd", "Rsrc src inp 1.5k", "Ven en 0 {vdd}",
                  "Vibsup ibsup 0 {vdd}", "Iib ibsup ibias 10u",
                  f"Xcore inp inn out ibias en {' '.join(['0'] * 7)} vdd 0 {cell}", "Cload out 0 5p", f".ends {sink}_cut", ""]

    lines += ["Vsup vdd 0 {vdd}", f"Vlevel src 0 {levels[0]:g}"]
    for sink in SINKS:
        lines += [f"X{sink}v src inn{sink}v out{sink}v vdd {sink}_cut",
                  f"Vp{sink}v inn{sink}v out{sink}v dc 0 ac 1",
                  f"X{sink}i src inn{sink}i out{sink}i vdd {sink}_cut",
                  f"Vp{sink}i inn{sink}i out{sink}i dc 0",
                  f"Ip{sink}i 0 out{sink}i dc 0 ac 1"]

    saved = " ".join(vector for vectors in loops().values() for vector in vectors)
    lines += ["", ".control", "set appendwrite"]
    for level in levels:
        lines += [f"alter vlevel dc = {level:g}", "op", "write sink.raw v(src)",
                  "ac lin 1 1 1", f"write sink.raw {saved}"]
    lines += [".endc", ".end"]
    (folder / "sink.sp").write_text("\n".join(lines) + "\n")


def figures(levels, gains, vdd, limit):
    """Printed figures and notes for the run log."""
    printed, notes = {}, []
    top = vdd - USABLE_HEADROOM
    for sink, values in gains.items():
        printed[f"{sink}_gain_in050_db"] = values[index_of(levels, USABLE_START)]
        printed[f"{sink}_gain_in100_db"] = values[index_of(levels, MIDDLE)]
        printed[f"{sink}_gain_intop_db"] = values[index_of(levels, top)]
        lowest, where = least(levels, values, USABLE_START, top)
        printed[f"{sink}_least_db"] = lowest
        printed[f"{sink}_least_at_v"] = where

        low, high = edges(levels, values, limit, MIDDLE)
        for side, edge, end in (("low", low, levels[0]), ("high", high, levels[-1])):
            if edge is None:
                notes.append(f"{sink}: the gain does not fall below {limit:g} dB between {MIDDLE:g} V "
                             f"and {end:g} V, so no {side} edge is printed")
            else:
                printed[f"{sink}_{side}_edge_v"] = edge
    return printed, notes


def main():
    root = Path.cwd()
    try:
        header, netlist, folder, vdd = run_settings()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        try:
            text = netlist.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
        if not re.search(r"^\s*\.subckt\s+grovix_bias\s", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError("the netlist holds no grovix_bias, so the core is not its schematic; "
                             "run with --schematic, because the classic copy is made from it")
        classic, top, bottom = classic_copy(text)
        limit = gain_limit(root)
        levels = sweep_levels(vdd)

        folder.mkdir(parents=True, exist_ok=True)
        (folder / "classic.spice").write_text(classic)
        write_spiceinit(folder)
        write_deck(folder, header, netlist, levels)
        run_deck(folder, "sink", MINUTES)

        gains = {sink: decibels(values) for sink, values in
                 read_sweep(folder / "sink.raw", levels, "v(src)", loops()).items()}
        printed, notes = figures(levels, gains, vdd, limit)
        described = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", "unnamed"),
                     "vdd": os.environ["SIGNOFF_VDD"], "temp": os.environ.get("SIGNOFF_TEMP", "unnamed"),
                     "core": "schematic", "limit_db": f"{limit:g}", "usable_start": f"{USABLE_START:g}",
                     "usable_stop": f"{vdd - USABLE_HEADROOM:g}"}
        write_table(folder / "sink_gain.csv", described,
                    {"input_v": levels, "ours_db": gains["ours"], "classic_db": gains["classic"]})
    except (BenchError, NetlistError, RawError, LoopError, ValueError) as error:
        print(f"sink_compare: {error}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"sink_compare: classic stack XMdcnt {top}, XMdcnb {bottom}", file=sys.stderr)
    for note in notes:
        print(f"sink_compare: {note}", file=sys.stderr)
    print(f"sink_compare: wrote {folder / 'sink_gain.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
