import os
import shutil
import stat
from pathlib import Path

import pytest

from measure.deck import BenchError, run_deck, run_settings, write_spiceinit

GOOD = """* two resistors
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""

SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def deck(folder, text, name="run"):
    (folder / f"{name}.sp").write_text(text)
    return folder


def fake_ngspice(tmp_path, monkeypatch, script):
    """Put a shell script named ngspice first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# Running a deck

def test_clean_run_writes_its_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "run.raw").write_text("stale")

    run_deck(deck(tmp_path, GOOD), "run")

    assert "v(b) = 5.000000e-01" in (tmp_path / "run.log").read_text()
    assert not (tmp_path / "run.raw").exists()


@pytest.mark.parametrize("line, said", [
    ("X1 a 0 nothere", "unknown subckt"),
    (".nodeset v(nowhere)=1", "(?i)nodeset on non-existent node"),
])
def test_reported_error_refuses_the_run(tmp_path, line, said):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = GOOD.replace("R2 b 0 1k\n", f"R2 b 0 1k\n{line}\n")

    with pytest.raises(BenchError, match=said):
        run_deck(deck(tmp_path, text), "run")


def test_exit_status_refuses_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo finished; exit 3")

    with pytest.raises(BenchError, match="exited with 3"):
        run_deck(deck(tmp_path, GOOD), "run")


def test_time_limit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 20")

    with pytest.raises(BenchError, match="longer than"):
        run_deck(deck(tmp_path, GOOD), "run", minutes=0.02)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))

    with pytest.raises(BenchError, match="not installed"):
        run_deck(deck(tmp_path, GOOD), "run")


# Start-up file and settings

def test_spiceinit_loads_the_kit_models(tmp_path):
    write_spiceinit(tmp_path)

    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    loaded = [line for line in lines if line.startswith("osdi ")]
    assert [Path(line.split("'")[1]).stem for line in loaded] == ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


def test_spiceinit_refuses_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    with pytest.raises(BenchError, match="the kit has no"):
        write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_settings_from_signoff(tmp_path, monkeypatch):
    for name in SETTINGS:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")

    header, netlist, folder, vdd = run_settings()

    assert header == tmp_path / "signoff_header"
    assert folder == tmp_path / "signoff_dir"
    assert vdd == 3.0


@pytest.mark.parametrize("missing", SETTINGS)
def test_settings_refuse_a_missing_one(tmp_path, monkeypatch, missing):
    for name in SETTINGS:
        monkeypatch.setenv(name, "3.3" if name == "SIGNOFF_VDD" else str(tmp_path))
    monkeypatch.delenv(missing)

    with pytest.raises(BenchError, match=f"{missing} is not set"):
        run_settings()
