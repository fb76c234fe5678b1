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
