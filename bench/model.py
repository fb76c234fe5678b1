#!/usr/bin/env python3
"""Fit the Verilog-A OTA to grovix_core and compare the channel's 1 V steps with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import LEVELS, BenchError, fixture_lines, run_deck, run_settings, start_nodes, write_spiceinit
from measure.model_fit import (FitError, bisect, loop_figures, replace_subcircuit, second_pole,
                               step_figures, sweep_figures, transconductance, trim_step)
from measure.raw import RawError, read_plot
from measure.saturation import NetlistError, parse_subcircuit
from measure.settling import SettlingError, crossing_time, settling_time

MODEL = Path("model/grovix_ota.va")
CELL = "grovix_core"
PORTS = "inp inn out ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss".split()
# the trim pins at code 0
CODE_ZERO = " ".join(["0"] * 7)
LOAD = 5e-12
SOURCE = "1.5k"
BAND = 1e-3

# the core's inner nets in the channel fixture's .nodeset lines
CORE_PATH = "xdut.xcore."

# core step, the settle bench's levels and edge, then back down
LOW = 0.55
HIGH = 1.55
RISE_AT = 1e-6
FALL_AT = 3e-6
EDGE = 2e-9
STEP_END = 5e-6

# open-loop sweep around the offset reference
REFERENCE = 1.0
SWEEP_SPAN = 20e-3
SWEEP_STEP = 0.05e-3

# Folding node excursion search, input referred. Below three times isource/gm the
# node's own clamp would cut the slew current.
EXCURSION_LEAST = 3
EXCURSION_HIGH = 5.0
EXCURSION_STEPS = 14

# gate charge search, up to the load itself
GATE_HIGH = LOAD
GATE_STEPS = 14

# trim codes of the step fit, the magnitude bits all high
TRIM_CODE = 63


def supplies():
    return ["Vsup vdd 0 {vdd}", "Ven en 0 {vdd}", "Vibsup ibsup 0 {vdd}", "Iib ibsup ibias 10u"]


def core_ac():
    """Loop gain of the core in unity feedback at 1.0 V, cut at inn (Tian)."""
    return [
        ".subckt core_cut src inn out vdd",
        f"Rsrc src inp {SOURCE}",
        "Ven en 0 {vdd}", "Vibsup ibsup 0 {vdd}", "Iib ibsup ibias 10u",
        f"Xcore inp inn out ibias en {CODE_ZERO} vdd 0 {CELL}",
        f"Cload out 0 {LOAD:g}",
        ".ends core_cut",
        "Vsup vdd 0 {vdd}",
        f"Vmid mid 0 {REFERENCE:g}",
        "Xvolt mid innv outv vdd core_cut", "Vpv innv outv dc 0 ac 1",
        "Xcurr mid inni outi vdd core_cut", "Vpi inni outi dc 0", "Ipi 0 outi dc 0 ac 1",
        ".control",
        "ac dec 40 1 1G",
        "* T = 1/(2(i1 v2 - v1 i2) + v1 + i2) - 1, i the current from out to inn",
        "let loop = 1/(2*(-i(vpv)*v(inni) + v(innv)*i(vpi)) + v(innv) - i(vpi)) - 1",
        "write core_ac.raw loop",
        ".endc",
    ]


def core_sweep():
    """Open-loop dc sweep of the differential input with inn at the reference."""
    return supplies() + [
        f"Vinn inn 0 {REFERENCE:g}",
        "Vdiff inp inn 0",
        f"Xcore inp inn out ibias en {CODE_ZERO} vdd 0 {CELL}",
        f"Cload out 0 {LOAD:g}",
        ".control",
        "save v(inp) v(inn) v(out)",
        f"dc Vdiff {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}",
        "write core_sweep.raw",
        ".endc",
    ]


def core_step(name, cap):
    """The core as a follower through the source resistance, stepped up and back down, with
    the settle bench's step cap."""
    edges = (f"pwl(0 {LOW:g} {RISE_AT:g} {LOW:g} {RISE_AT + EDGE:g} {HIGH:g} "
             f"{FALL_AT:g} {HIGH:g} {FALL_AT + EDGE:g} {LOW:g})")
    return supplies() + [
        f"Vsrc src 0 {edges}",
        f"Rsrc src inp {SOURCE}",
        f"Xcore inp out out ibias en {CODE_ZERO} vdd 0 {CELL}",
        f"Cload out 0 {LOAD:g}",
        ".control",
        "set filetype=binary",
        f"tran 0.1n {STEP_END:g} 0 {cap}",
        f"write {name}.raw v(src) v(out)",
        ".endc",
    ]


def core_trim(vdd):
    """The core as a follower at the reference with the magnitude bits high, swept over the
    sign bit from code +63 to -63."""
    magnitude = " ".join(["mag"] * 6)
    return supplies() + [
        f"Vin inp 0 {REFERENCE:g}",
        "Vmag mag 0 {vdd}",
        "Vsign sign 0 0",
        f"Xcore inp out out ibias en {magnitude} sign vdd 0 {CELL}",
        f"Cload out 0 {LOAD:g}",
        ".control",
        "save v(sign) v(out)",
        f"dc Vsign 0 {vdd:g} {vdd:g}",
        "write core_trim.raw",
        ".endc",
    ]


def step_cap(transient):
    """The largest time step of a tran line that gives one: tran TSTEP TSTOP TSTART TMAX."""
    words = transient.split()
    if len(words) < 5 or words[0].lower() != "tran":
        raise BenchError(f"the settle bench's {transient!r} sets no step cap")
    return words[4]


def settle_stimulus(root):
    """The channel, source step and transient of the settle bench, so both runs see exactly its stimulus."""
    lines = []
    for name in ("channel.inc", "select0.inc"):
        lines += fixture_lines(root, name)

    deck = root / "bench" / "settle.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error.strerror}") from None
    wanted = {"source": r"^\s*vsrc\s+src0\s", "enable": r"^\s*ven\s", "transient": r"^\s*tran\s"}
    found = {}
    for key, pattern in wanted.items():
        hits = [line.strip() for line in text.splitlines() if re.match(pattern, line, re.IGNORECASE)]
        if len(hits) != 1:
            raise BenchError(f"{deck} has {len(hits)} {key} lines, not one")
        found[key] = hits[0]
    return lines + [found["source"], found["enable"]], found["transient"]


def falling(source):
    """A two-level pwl source line with its levels swapped, so that its step falls."""
    found = re.match(r"^(\S+\s+\S+\s+\S+\s+)pwl\s*\(([^()]*)\)\s*$", source, re.IGNORECASE)
    if not found:
        raise BenchError(f"the source line {source!r} is not a pwl")
    words = found[2].split()
    if len(words) < 4 or len(words) % 2:
        raise BenchError(f"the pwl of {source!r} is not a list of time and level pairs")
    try:
        levels = [float(word) for word in words[1::2]]
    except ValueError:
        raise BenchError(f"the levels of {source!r} are not plain numbers") from None
    low, high = min(levels), max(levels)
    if len(set(levels)) != 2 or levels[0] != low or levels[-1] != high:
        raise BenchError(f"{source!r} is not one rising step between two levels")
    pairs = [f"{time} {low + high - level:g}" for time, level in zip(words[0::2], levels)]
    return f"{found[1]}pwl({' '.join(pairs)})"


def channel_settle(root, name, fall=False):
    network, transient = settle_stimulus(root)
    if fall:
        network = [falling(line) if re.match(r"^\s*vsrc\s+src0\s", line, re.IGNORECASE) else line
                   for line in network]
    return network + [
        ".control",
        "set filetype=binary",
        transient,
        f"write {name}.raw v(src0) v(out)",
        ".endc",
    ]


def model_card(parameters):
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    pins = " ".join(PORTS)
    return [f".model {CELL}_fit grovix_ota {values}",
            f".subckt {CELL} {pins}",
            f"Nota {pins} {CELL}_fit",
            f".ends {CELL}"]


class Bench:
    def __init__(self, root, header, netlist, folder, vdd):
        self.root, self.header, self.folder, self.vdd = root, header, folder, vdd
        try:
            self.transistors = netlist.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
        self.levels = []
        for level in LEVELS:
            file = root / level
            if not file.is_file():
                raise BenchError(f"{file} is missing")
            if re.search(rf"^\s*\.subckt\s+{re.escape(file.stem)}\s", self.transistors,
                         re.IGNORECASE | re.MULTILINE):
                continue
            self.levels.append(file)
        core = parse_subcircuit(self.transistors, CELL)
        if [port.lower() for port in core.ports] != PORTS:
            raise BenchError(f"{CELL} has the ports {' '.join(core.ports)}, not {' '.join(PORTS)}")
        # An extracted grovix_core is flat: its inner net xota.tail is named xota_tail.
        self.flat_core = bool(core.devices)

    def core_node(self, node, model):
        """A node of the fixture's .nodeset lines as named in this run's netlist, or None."""
        if not node.lower().startswith(CORE_PATH):
            return node
        if model:
            return None
        inner = node[len(CORE_PATH):]
        return CORE_PATH + (inner.replace(".", "_") if self.flat_core else inner)

    def run(self, name, body, parameters=None):
        """Write and run one deck, on the transistors or, given parameters, on the model,
        which has no inner nets to start."""
        cells = self.transistors
        if parameters is not None:
            cells = replace_subcircuit(cells, CELL, "\n".join(model_card(parameters)))
        body = start_nodes(body, lambda node: self.core_node(node, parameters is not None))
        (self.folder / f"{name}.cells.spice").write_text(cells)
        lines = [f"* Grovix model bench: {name}", f'.include "{self.header}"',
                 f'.include "{name}.cells.spice"']
        lines += [f'.include "{level}"' for level in self.levels]
        lines += ["", *body, ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        run_deck(self.folder, name)
        return self.folder / f"{name}.raw"


def compile_model(root, folder):
    source = root / MODEL
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    target = folder / "grovix_ota.osdi"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], cwd=folder,
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError("openvaf ran longer than 5 minutes") from None
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def transient(raw, source):
    plot = read_plot(raw, "time")
    vectors = [plot[name] for name in ("time", source, "v(out)")]
    if any(vector.dtype.kind == "c" for vector in vectors):
        raise RawError(f"{raw} holds complex data, expected a transient")
    return vectors


def step_settling(time, source, out):
    """1 mV settling time of out after the source's step, rising or falling, from the
    instant the source passes halfway."""
    edge = "rise" if source[-1] > source[0] else "fall"
    reference = crossing_time(time, source, (source[0] + source[-1]) / 2, edge)
    return settling_time(time, out, BAND, reference)


def settle_time(raw):
    return step_settling(*transient(raw, "v(src0)"))


def fit(bench, figures):
    """Every model parameter from the core's own runs at this corner."""
    plot = read_plot(bench.run("core_ac", core_ac()), "frequency")
    loop = loop_figures(plot["frequency"], plot["loop"])
    tau2 = second_pole(loop.unity_hz, loop.margin_deg)
    gm = transconductance(loop.unity_hz, tau2, LOAD)

    plot = read_plot(bench.run("core_sweep", core_sweep()), "v(out)")
    sweep = sweep_figures(plot["v(inp)"] - plot["v(inn)"], plot["v(out)"], REFERENCE)

    plot = read_plot(bench.run("core_trim", core_trim(bench.vdd)), "v(sign)")
    step = trim_step(plot["v(sign)"], plot["v(out)"], TRIM_CODE)

    cap = step_cap(settle_stimulus(bench.root)[1])
    time, _, out = transient(bench.run("core_step", core_step("core_step", cap)), "v(src)")
    rise = step_figures(time, out, RISE_AT, FALL_AT, LOW, HIGH)
    fall = step_figures(time, out, FALL_AT, STEP_END, HIGH, LOW)

    parameters = {
        "a0": loop.gain, "gm": gm, "tau2": tau2, "isource": rise.slew * LOAD,
        "vos": sweep.offset, "vref": REFERENCE, "trim_step": step,
        "vlow": sweep.lowest, "vhigh": bench.vdd - sweep.highest,
    }

    def model_step(trial):
        name = "model_step"
        time, _, out = transient(bench.run(name, core_step(name, cap), trial), "v(src)")
        return (step_figures(time, out, RISE_AT, FALL_AT, LOW, HIGH),
                step_figures(time, out, FALL_AT, STEP_END, HIGH, LOW))

    # The tail current drives the load and the off side's gates while the output falls.
    def with_gate(gate):
        return dict(parameters, cgate=gate, itail=fall.slew * (LOAD + gate))

    # Gate charge, from the time the falling step takes to its midpoint, with the folding
    # node's clamp out of the way. More charge brings the midpoint sooner, so the search
    # runs on the negated time.
    def middle(gate):
        return -model_step(dict(with_gate(gate), vfold=EXCURSION_HIGH))[1].middle

    gate, _ = bisect(middle, -fall.middle, 0.0, GATE_HIGH, GATE_STEPS)
    parameters = with_gate(gate)

    # folding node excursion, from the overshoot after the rising slew
    def overshoot(excursion):
        return model_step(dict(parameters, vfold=excursion))[0].overshoot

    least = EXCURSION_LEAST * parameters["isource"] / gm
    parameters["vfold"], fitted = bisect(overshoot, rise.overshoot, least, EXCURSION_HIGH, EXCURSION_STEPS)
    model_fall = model_step(parameters)[1]

    figures.update({
        "gain_db": 20 * math.log10(loop.gain), "ugb_mhz": loop.unity_hz / 1e6,
        "pm_deg": loop.margin_deg, "gm_us": gm * 1e6, "tau2_ns": tau2 * 1e9,
        "slew_up_v_us": rise.slew / 1e6, "slew_down_v_us": fall.slew / 1e6,
        "overshoot_mv": rise.overshoot * 1e3, "model_overshoot_mv": fitted * 1e3,
        "vfold_v": parameters["vfold"], "vos_mv": sweep.offset * 1e3,
        "out_low_v": sweep.lowest, "out_high_v": sweep.highest,
        "itail_ua": parameters["itail"] * 1e6, "cgate_pf": gate * 1e12,
        "fall_middle_ns": fall.middle * 1e9, "model_fall_middle_ns": model_fall.middle * 1e9,
        "undershoot_mv": fall.overshoot * 1e3, "model_undershoot_mv": model_fall.overshoot * 1e3,
        "trim_step_uv": step * 1e6,
    })
    return parameters


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 bench/model.py",
                                     description="Fit the Verilog-A OTA and compare the 1 V steps.")
    parser.parse_args(arguments)

    root = Path.cwd()
    figures = {}
    try:
        header, netlist, folder, vdd = run_settings()
        folder.mkdir(parents=True, exist_ok=True)
        osdi = compile_model(root, folder)
        write_spiceinit(folder)
        with (folder / ".spiceinit").open("a") as stream:
            stream.write(f"osdi '{osdi}'\n")

        bench = Bench(root, header, netlist, folder, vdd)
        parameters = fit(bench, figures)

        # the settle bench's step, then the same step falling
        settles = {}
        for prefix, fall in (("", False), ("fall_", True)):
            for kind, card in (("transistors", None), ("model", parameters)):
                name = f"{prefix}settle_{kind}"
                settles[name] = settle_time(bench.run(name, channel_settle(root, name, fall), card))
    except (BenchError, FitError, NetlistError, RawError, SettlingError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for prefix in ("", "fall_"):
        transistors, model = settles[f"{prefix}settle_transistors"], settles[f"{prefix}settle_model"]
        figures[f"{prefix}settle_transistors_ns"] = transistors * 1e9
        figures[f"{prefix}settle_model_ns"] = model * 1e9
        figures[f"{prefix}settle_err_pct"] = abs(model - transistors) / transistors * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    card = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    print(f"model: {os.environ.get('SIGNOFF_CORNER', 'unnamed')} fit {card}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
