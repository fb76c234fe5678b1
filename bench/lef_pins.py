#!/usr/bin/env python3
"""Pins of a LEF abstract whose DIRECTION or USE differs from the one given for its name."""

import argparse
import fnmatch
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.saturation import NetlistError, read_subcircuit

PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)


class PinError(Exception):
    pass


def read_pins(text):
    """{pin: (direction, use)} of every PIN of the LEF."""
    pins = {}
    for found in PIN.finditer(text):
        name, body = found.group(1), found.group(2).split("PORT", 1)[0]
        values = {}
        for key in ("DIRECTION", "USE"):
            entries = re.findall(rf"^\s*{key}\s+(\S+)\s*;", body, re.MULTILINE)
            if len(entries) != 1:
                raise PinError(f"pin {name} has {len(entries)} {key} statements")
            values[key] = entries[0]
        if name in pins:
            raise PinError(f"pin {name} appears twice")
        pins[name] = (values["DIRECTION"], values["USE"])
    if not pins:
        raise PinError("the LEF has no PIN")
    if len(pins) != len(re.findall(r"^\s*PIN\s", text, re.MULTILINE)):
        raise PinError("a PIN has no matching END")
    return pins


def expected(name, options):
    def matches(patterns):
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns.split())

    if matches(options.power):
        return "INOUT", "POWER"
    if matches(options.ground):
        return "INOUT", "GROUND"
    directions = [direction for direction, patterns in (("INPUT", options.inputs), ("OUTPUT", options.outputs))
                  if matches(patterns)]
    if len(directions) != 1:
        raise PinError(f"pin {name} matches {len(directions)} directions of the table, expected one")
    return directions[0], "ANALOG" if matches(options.analog) else "SIGNAL"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef")
    parser.add_argument("cell")
    for name in ("inputs", "outputs", "analog", "power", "ground"):
        parser.add_argument(f"--{name}", default="", help="name patterns, separated by spaces")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the cell (default $SIGNOFF_NETLIST), whose ports the LEF must have")
    options = parser.parse_args()

    try:
        try:
            text = open(options.lef).read()
        except OSError as error:
            raise PinError(f"cannot read {options.lef}: {error.strerror}") from None
        if not options.netlist:
            raise PinError("no netlist is given and SIGNOFF_NETLIST is not set")
        ports = read_subcircuit(options.netlist, options.cell).ports
        pins = read_pins(text)
        if sorted(pins) != sorted(ports):
            raise PinError(f"the LEF has pins {' '.join(sorted(pins))}, the netlist ports {' '.join(sorted(ports))}")
        wrong = []
        for name, found in pins.items():
            want = expected(name, options)
            if found != want:
                wrong.append(f"{name} is {' '.join(found)}, expected {' '.join(want)}")
    except (PinError, NetlistError) as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1

    for line in wrong:
        print(f"lef_pins: {line}", file=sys.stderr)
    print(f"pins = {len(pins)}")
    print(f"wrong_pins = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
