"""Running ngspice decks for the command benches, with the settings that signoff hands them."""

import os
import re
import subprocess
from pathlib import Path

# the levels above the drawn leaves, which the decks include
LEVELS = ("spice/grovix_mux8.spice", "spice/grovix_core.spice", "spice/grovix.spice")
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MINUTES = 25

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"is not a valid|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find|unknown subckt|no such vector|can't find|is not available|"
                    r"nodeset on non-existent node",
                    re.IGNORECASE | re.MULTILINE)


# a .nodeset line, and each of its entries as node and value
NODESET_LINE = re.compile(r"^\s*\.nodeset\b", re.IGNORECASE)
NODESET_ENTRY = re.compile(r"v\(([^()\s]+)\)\s*=\s*(\{[^{}]*\}|[^\s{}]+)", re.IGNORECASE)


class BenchError(Exception):
    """The bench cannot produce a trustworthy figure."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_settings():
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    return (Path(setting("SIGNOFF_HEADER")).resolve(), Path(setting("SIGNOFF_NETLIST")).resolve(),
            Path(setting("SIGNOFF_DIR")).resolve(), float(setting("SIGNOFF_VDD")))


def write_spiceinit(folder):
    # Take the kit folder from PDK_ROOT alone, because a shell may still
    # carry PDK for another kit.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = kit / f"{name}.osdi"
        if not path.is_file():
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, minutes=MINUTES):
    """Run folder/NAME.sp in ngspice and refuse a run that reported an error."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    (folder / f"{name}.raw").unlink(missing_ok=True)
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {minutes} minutes on {name}") from None
    text = log.read_text(errors="replace")
    if found := ERRORS.search(text):
        line = text[found.start():].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reported {line!r}, see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")


def fixture_lines(root, name):
    """A bench fixture with the fixtures that it includes written in, and the cells' includes left out."""
    path = root / "bench" / name
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        included = re.match(r"^\s*\.include\s+\"?bench/([^\s\"]+)", line, re.IGNORECASE)
        if included:
            lines += fixture_lines(root, included[1])
        elif not re.match(r"^\s*\.include\b", line, re.IGNORECASE):
            lines.append(line)
    return lines


def start_nodes(lines, rename):
    """The lines with each .nodeset's nodes passed through rename, which gives a node's name
    in the simulated netlist, or None to leave it out."""
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined and NODESET_LINE.match(joined[-1]):
            joined[-1] = f"{joined[-1]} {line.lstrip()[1:].strip()}"
        else:
            joined.append(line)
    result = []
    for line in joined:
        if not NODESET_LINE.match(line):
            result.append(line)
            continue
        entries = NODESET_ENTRY.findall(line)
        if len(entries) != line.lower().count("v("):
            raise BenchError(f"cannot read every node of {line.strip()!r}")
        renamed = [(rename(node), value) for node, value in entries]
        kept = [f"v({node})={value}" for node, value in renamed if node is not None]
        if kept:
            result.append(".nodeset " + " ".join(kept))
    return result
