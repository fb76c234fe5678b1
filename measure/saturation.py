"""Saturation margin of the MOS devices of one subcircuit."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MODELS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
SWITCH_NETS = ("en", "enb", "en_b", "pd", "pdb")


class NetlistError(Exception):
    """The netlist does not parse or lacks what was asked for."""


class MarginError(Exception):
    """The operating-point data do not allow a margin to be computed."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def inner(self):
        return MODELS[self.model]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


@dataclass
class Margin:
    volts: float
    device: str
    index: int


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing: {raw.strip()!r}")
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """One subcircuit of a netlist file with its MOS devices."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse_subcircuit(text, name)


def parse_subcircuit(text, name):
    """One subcircuit of a netlist text with its MOS devices."""
    wanted = name.lower()
    found = []
    depth = 0
    current = None

    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line names no subcircuit: {line!r}")
            depth += 1
            if depth == 1 and words[1].lower() == wanted:
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1], ports, [])
                found.append(current)
            continue
        if keyword == ".ends":
            if depth == 0:
                raise NetlistError(".ends without .subckt")
            depth -= 1
            if depth == 0:
                current = None
            continue
        if current is not None and depth == 1 and keyword.startswith("x"):
            device = _device(words, line)
            if device is not None:
                current.devices.append(device)

    if depth != 0:
        raise NetlistError("a .subckt block is not closed by .ends")
    if not found:
        raise NetlistError(f"subcircuit {name} is not defined")
    if len(found) > 1:
        raise NetlistError(f"subcircuit {name} is defined {len(found)} times")
    return found[0]


def _device(words, line):
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    model = positional[-1].lower()
    if model not in MODELS:
        return None
    if len(positional) != 6:
        raise NetlistError(f"MOS instance needs four nodes and a model: {line!r}")
    name, drain, gate, source, bulk = positional[:5]
    return Device(name, drain, gate, source, bulk, model, params)


def is_dummy(device):
    return device.drain.lower() == device.source.lower()


def is_switch(device, switch_nets=SWITCH_NETS):
    return device.gate.lower() in {net.lower() for net in switch_nets}


def signal_devices(devices, switch_nets=SWITCH_NETS):
    """Devices of the signal path: neither dummies nor power-down switches."""
    return [device for device in devices if not is_dummy(device) and not is_switch(device, switch_nets)]


def instance_nets(text, parent, instance):
    """Nets on the pins of one subcircuit instance inside a parent subcircuit."""
    depth, inside = 0, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = depth == 1 and len(words) > 1 and words[1].lower() == parent.lower()
        elif keyword == ".ends":
            depth -= 1
            inside = False
        elif inside and keyword == instance.lower():
            return [word for word in words[1:-1] if "=" not in word]
    raise NetlistError(f"{parent} has no instance {instance}")


def _key(device, nets):
    return (device.model, nets(device.gate), nets(device.bulk),
            frozenset((nets(device.drain), nets(device.source))))


def match_flat(reference, flat, ports, pins, prefix):
    """Devices of a flat netlist that stand for the reference devices, found by their terminal nets.

    A reference net that is a port becomes the net on its pin, and an inner net gets
    the instance prefix, as the extraction names it (x1/n becomes x1_n). Every
    reference device must be found at least once, because a missing one would
    leave its margin unjudged.
    """
    if len(ports) != len(pins):
        raise NetlistError(f"{len(ports)} ports against {len(pins)} pins")
    outer = {port.lower(): pin.lower() for port, pin in zip(ports, pins)}

    def reference_net(net):
        return outer.get(net.lower(), f"{prefix}{net}".lower())

    wanted = {_key(device, reference_net): device.name for device in reference}
    found = [device for device in flat if _key(device, str.lower) in wanted]
    missing = set(wanted.values()) - {wanted[_key(device, str.lower)] for device in found}
    if missing:
        raise NetlistError(f"no device in the flat netlist stands for {', '.join(sorted(missing))}")
    return found


def vector_name(path, device, quantity):
    """ngspice name of an operating-point value, e.g. @n.xdut.xm1.nsg13_hv_nmos[vds]."""
    return f"@n.{path}.{device.name}.{device.inner}[{quantity}]".lower()


def least_margin(vds, vdss):
    """Least of abs(vds) - abs(vdss) over every device and sweep point.

    The kit's PSP model gives vds and vdss of a PMOS as positive source-referred
    values, and swaps drain and source when reversed, so abs() leaves it
    unchanged and only guards against a model that reports them signed.
    """
    if not vds:
        raise MarginError("no devices to judge")
    if set(vds) != set(vdss):
        raise MarginError("vds and vdss are given for different devices")

    worst = None
    length = None
    for name in vds:
        drain, saturation = np.asarray(vds[name], dtype=float), np.asarray(vdss[name], dtype=float)
        if drain.ndim != 1 or drain.shape != saturation.shape or drain.size == 0:
            raise MarginError(f"{name}: vds and vdss differ in length or are empty")
        if length is None:
            length = drain.size
        elif drain.size != length:
            raise MarginError(f"{name}: {drain.size} sweep points, others have {length}")
        if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(saturation))):
            raise MarginError(f"{name}: vds or vdss holds a value that is not finite")

        margin = np.abs(drain) - np.abs(saturation)
        index = int(np.argmin(margin))
        if worst is None or margin[index] < worst.volts:
            worst = Margin(float(margin[index]), name, index)
    return worst
